tone_taps: operating point of the tone string between the references, taps against its middle
.include $ROOT/cells/sieve_tone_string.spice

* references as on chip, the string's enable switch on
vrefp refp_source 0 1.25
rrefp refp_source top 50
vrefn refn_source 0 0.45
rrefn refn_source vrefn 50
vent ent 0 {vdd}
xenable bottom ent vrefn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstring top bottom
+ p36 p35 p34 p33 p32 p31 p30 p29 p28 p27 p26 p25 p24 p23 p22 p21 p20 p19 p18 p17 p16 p15 p14 p13
+ p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 mid m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35 m36 0
+ sieve_tone_string

.control
set num_threads=1
op
.include $ROOT/benches/include/tone_read_taps.spice
let istring = -i(vrefp)*1e6
echo "istring_ua = $&istring"
rusage time
.endc
.end

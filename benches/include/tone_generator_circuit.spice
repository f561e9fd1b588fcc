* The generator with its load and the analyzer's sampling network, as tone_generator.sp and
* tone_generator_idle.sp run it.
.include $ROOT/benches/include/analyzer_sources.spice

* generator on its own supply, so its current is read alone
vtone vddt 0 {vdd}
xgenerator vddt 0 vrefp vrefn vbn ent p2 c6 c5 c4 c3 c2 c1 c0 tonep tonen sieve_tone
xbias vdda 0 ibias vbn vcn vbp vcp vbcm sieve_bias

* load of each output, 100 kohm to VCM and 10 pF
rloadp tonep vcm 100k
cloadp tonep 0 10p
rloadn tonen vcm 100k
cloadn tonen 0 10p

* the analyzer's sampling network on the same clock, summing nodes at VCM
xchopper vdda 0 tonep tonen vcm cp cpb p1 p1b p1d p1db p2 p2b p2d p2db vcm vcm sieve_chopper
xclockgen vdda 0 clk chop d db p1 p1b p1d p1db p2 p2b p2d p2db strobe cp cpb
+ dp2 dp2b dbp2 dbp2b sieve_clockgen
cwp2 p2 0 20f

* comparator bits held, modulator Q's input low
vd d 0 0
vdb db 0 {vdd}
vdq dq 0 0

* ENT pulled low by the idle deck
roff ent 0 1e12

.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=0" "+harmonic=1" "+periods=2" "+loopback=1"]

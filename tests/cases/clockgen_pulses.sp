clock generator measurement on phases of known gaps
.include params.spice
.param period={1/1.152e6}
.param start=100n
.param half={period/2}

vsupfast vddfast 0 1.8
rload vddfast 0 {1.8/iload}

* phi1 high from the clock's rise, phi2 from its fall; the delayed phases 2 ns later, the other
* phase one gap after those
.subckt copy p1 p1d p2 p2d cp cpb dp2 dbp2 gap=3n chop=4n dacpulse=0
vp1 p1 0 pulse(0 1.8 {start + gap + 2n} 0.1n 0.1n {half - gap - 2n} {period})
vp1d p1d 0 pulse(0 1.8 {start + gap + 2n} 0.1n 0.1n {half - gap} {period})
vp2 p2 0 pulse(0 1.8 {start + half + gap + 2n} 0.1n 0.1n {half - gap - 2n} {period})
vp2d p2d 0 pulse(0 1.8 {start + half + gap + 2n} 0.1n 0.1n {half - gap} {period})
vcp cp 0 pulse(0 1.8 {start + half + 2n + chop} 0.1n 0.1n {period - 0.1n} {2*period})
vcpb cpb 0 pulse(1.8 0 {start + half + 2n + chop} 0.1n 0.1n {period - 0.1n} {2*period})
vdp2 dp2 0 pwl(0 0 {start + 3.3*period} 0 {start + 3.3*period + 1n} {dacpulse}
+ {start + 3.3*period + 20n} {dacpulse} {start + 3.3*period + 21n} 0)
vdbp2 dbp2 0 0
.ends copy

xfast p1fast p1dfast p2fast p2dfast cpfast cpbfast dp2fast dbp2fast copy gap={gap_fast}
+ chop={chop_fast} dacpulse={dac_fast}
xslow p1slow p1dslow p2slow p2dslow cpslow cpbslow dp2slow dbp2slow copy gap={gap_slow}
+ chop={chop_slow} dacpulse=0

.control
tran 0.1n 7.1u 0 0.5n
.include MEASURE
.endc
.end

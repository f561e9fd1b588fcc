clock generator: non-overlap, chopper latch timing, dac gating and supply current
.include $ROOT/cells/sieve_clockgen.spice

.param period={1/1.152e6}
.param start=100n

* supplies, one a copy
vsupfast vddfast 0 {vdd}
vsupslow vddslow 0 {vdd}

* clock, 0.5 ns edges through 100 ohm
vclk clksrc 0 pulse(0 {vdd} {start} 0.5n 0.5n {period/2-0.5n} {period})
rclk clksrc clk 100

* comparator bits, changing 20 ns into phi1, high one cycle in three
vd dsrc 0 pulse(0 {vdd} {start+20n} 1n 1n {period-1n} {3*period})
vdb dbsrc 0 pulse({vdd} 0 {start+20n} 1n 1n {period-1n} {3*period})

* sequencer stand-in, toggling CHOP on the falling clock
* The inverter only turns the rising-edge flip-flop into a falling-edge one, so it gets 1 ps in both copies.
.model clkin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model clkin_slow adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n)
.model negedge d_inverter(rise_delay=1p fall_delay=1p)
.model toggle d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model toggle_slow d_dff(clk_delay=2n set_delay=2n reset_delay=2n rise_delay=2n fall_delay=2n ic=0)
.model chopout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p)
.model chopout_slow dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)

aclkfast [clk] [clkdfast] clkin
anegfast clkdfast clknfast negedge
adfffast qnfast clknfast null null qfast qnfast toggle
achopfast [qfast] [chopdfast] chopout
rchopfast chopdfast chopfast 1k

aclkslow [clk] [clkdslow] clkin_slow
anegslow clkdslow clknslow negedge
adffslow qnslow clknslow null null qslow qnslow toggle_slow
achopslow [qslow] [chopdslow] chopout_slow
rchopslow chopdslow chopslow 1k

* copy with 1 ps bridges
rdfast dsrc dfast 1k
rdbfast dbsrc dbfast 1k
xfast vddfast 0 clk chopfast dfast dbfast p1fast p1bfast p1dfast p1dbfast p2fast p2bfast p2dfast p2dbfast
+ strobefast cpfast cpbfast dp2fast dp2bfast dbp2fast dbp2bfast sieve_clockgen
cp1fast p1fast 0 150f
cp1bfast p1bfast 0 150f
cp1dfast p1dfast 0 100f
cp1dbfast p1dbfast 0 100f
cp2fast p2fast 0 100f
cp2bfast p2bfast 0 100f
cp2dfast p2dfast 0 100f
cp2dbfast p2dbfast 0 100f
cstrobefast strobefast 0 30f
ccpfast cpfast 0 120f
ccpbfast cpbfast 0 120f
cdp2fast dp2fast 0 30f
cdp2bfast dp2bfast 0 30f
cdbp2fast dbp2fast 0 30f
cdbp2bfast dbp2bfast 0 30f

* copy with 2 ns bridges
rdslow dsrc dslow 1k
rdbslow dbsrc dbslow 1k
xslow vddslow 0 clk chopslow dslow dbslow p1slow p1bslow p1dslow p1dbslow p2slow p2bslow p2dslow p2dbslow
+ strobeslow cpslow cpbslow dp2slow dp2bslow dbp2slow dbp2bslow sieve_clockgen
cp1slow p1slow 0 150f
cp1bslow p1bslow 0 150f
cp1dslow p1dslow 0 100f
cp1dbslow p1dbslow 0 100f
cp2slow p2slow 0 100f
cp2bslow p2bslow 0 100f
cp2dslow p2dslow 0 100f
cp2dbslow p2dbslow 0 100f
cstrobeslow strobeslow 0 30f
ccpslow cpslow 0 120f
ccpbslow cpbslow 0 120f
cdp2slow dp2slow 0 30f
cdp2bslow dp2bslow 0 30f
cdbp2slow dbp2slow 0 30f
cdbp2bslow dbp2bslow 0 30f

.control
set num_threads=1
save vddfast i(vsupfast)
save p1fast p1dfast p2fast p2dfast cpfast cpbfast dp2fast dbp2fast
save p1slow p1dslow p2slow p2dslow cpslow cpbslow dp2slow dbp2slow
tran 0.1n 7.1u 0 0.5n

.include $ROOT/benches/include/measure_clockgen.spice
.endc

.end

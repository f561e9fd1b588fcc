* Clock generator copies with 1 ps and 2 ns bridges on one clk, each with its phase loads. The
* deck runs it with run_clockgen.spice.
.include $ROOT/cells/sieve_clockgen.spice

.param period={1/1.152e6}
.param start=100n

* loads of the core and the comparator on the clock generator outputs
.subckt clockgen_load P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE CP CPB DP2 DP2B DBP2 DBP2B
cp1 P1 0 150f
cp1b P1B 0 150f
cp1d P1D 0 100f
cp1db P1DB 0 100f
cp2 P2 0 100f
cp2b P2B 0 100f
cp2d P2D 0 100f
cp2db P2DB 0 100f
cstrobe STROBE 0 30f
ccp CP 0 120f
ccpb CPB 0 120f
cdp2 DP2 0 30f
cdp2b DP2B 0 30f
cdbp2 DBP2 0 30f
cdbp2b DBP2B 0 30f
.ends clockgen_load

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
xloadfast p1fast p1bfast p1dfast p1dbfast p2fast p2bfast p2dfast p2dbfast
+ strobefast cpfast cpbfast dp2fast dp2bfast dbp2fast dbp2bfast clockgen_load

* copy with 2 ns bridges
rdslow dsrc dslow 1k
rdbslow dbsrc dbslow 1k
xslow vddslow 0 clk chopslow dslow dbslow p1slow p1bslow p1dslow p1dbslow p2slow p2bslow p2dslow p2dbslow
+ strobeslow cpslow cpbslow dp2slow dp2bslow dbp2slow dbp2bslow sieve_clockgen
xloadslow p1slow p1bslow p1dslow p1dbslow p2slow p2bslow p2dslow p2dbslow
+ strobeslow cpslow cpbslow dp2slow dp2bslow dbp2slow dbp2bslow clockgen_load

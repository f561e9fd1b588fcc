startup: 5 us supply ramp from every node at 0, output common mode back within 20 mV of VCM
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}
.param ramp=5u

* every source ramps with the supply
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 1.25)
rrefp refp_source vrefp 50
crefp vrefp 0 100p
vrefn refn_source 0 pwl(0 0 {ramp} 0.45)
rrefn refn_source vrefn 50
crefn vrefn 0 100p
vcm vcm_source 0 pwl(0 0 {ramp} 0.85)
rcm vcm_source vcm 50
ccm vcm 0 100p
ibias 0 ibias pwl(0 0 {ramp} 5u)
rbias ibias 0 10meg
rinp vcm inp 1k
rinn vcm inn 1k

* clock with the supply as its high level, 0.5 ns edges through 100 ohm
vclk_unit clk_unit 0 pulse(0 1 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
bclk clk_source 0 v=v(clk_unit)*v(vdda)
rclk clk_source clk 100
rchop chop 0 1k

xdut vdda 0 inp inn vrefp vrefn vcm ibias clk chop d db phi2 vbn sieve_analyzer

.control
set num_threads=1
save xdut.xi.outp xdut.xi.outn vcm
tran 10n 40u 0 20n uic
let tclk = 1/1.152e6
.include $ROOT/benches/include/measure_startup.spice
echo "settle_us = $&settled_at"
rusage time
.endc
.end

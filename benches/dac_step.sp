dac step: integrator step per bit against Cdac Vref / Cf, and reference current in phi1
.include $ROOT/benches/include/core_bench.spice

* zero input, D alternating from the first cycle, changing in mid phi1
vdforce dforce 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vdbforce dbforce 0 pulse({vdd} 0 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vchop chop_source 0 {vdd}
rchop chop_source chop 1k
vinp inp_source 0 {vcm_level}
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k

.control
set num_threads=1
save outp outn vrefp vrefn i(vrefp_meter) i(vrefn_meter)
tran 0.5n 7.82u 0 2n
let tclk = 1/1.152e6
.include $ROOT/benches/include/measure_dac_step.spice
echo "step_error_pct = $&step_error"
echo "iref_phi1_ua = $&iref_ua"
.endc
.end

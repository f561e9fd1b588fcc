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
let tclk = 1/1.152e6

* 0.1% of a step is 0.27 mV, which the default reltol does not resolve on a 0.85 V node, so the
* step is taken at reltol 1e-5 and again at half of it
let pass = 0
while pass lt 2
  if pass eq 0
    option reltol=1e-5
  else
    option reltol=5e-6
  end
  tran 0.5n 7.82u 0 2n
.include $ROOT/benches/include/measure_dac_step.spice
  if pass eq 0
    set step_coarse = "$&step_error"
    set iref_coarse = "$&iref_ua"
  else
    set step_fine = "$&step_error"
  end
  let pass = pass + 1
end
echo "step_error_pct = $step_coarse"
echo "step_error_pct_half_reltol = $step_fine"
let change = abs($step_coarse - $step_fine)
echo "step_reltol_change_pct = $&change"
echo "iref_phi1_ua = $iref_coarse"
rusage time
.endc
.end

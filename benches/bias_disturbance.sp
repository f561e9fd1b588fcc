bias_disturbance: bias lines while one running modulator switches on them, clocks 6 to 10
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}

* supply, references and inputs as in the analyzer benches, each block on its own meter
vdda vdda 0 {vdd}
vmeter_bias vdda vdda_bias 0
vmeter_modulator vdda vdda_modulator 0
vrefp refp_source 0 1.25
rrefp refp_source vrefp 50
crefp vrefp 0 100p
vrefn refn_source 0 0.45
rrefn refn_source vrefn 50
crefn vrefn 0 100p
vcm vcm_source 0 0.85
rcm vcm_source vcm 50
ccm vcm 0 100p
rinp vcm inp 1k
rinn vcm inn 1k

* bias current from the supply
vbias bias_rail 0 {vdd}
ibias bias_rail ibias_source 5u
vmeter_ibias ibias_source ibias 0
rbias ibias 0 10meg

* clock, 0.5 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 100
rchop chop 0 1k

xbias vdda_bias 0 ibias vbn vcn vbp vcp vbcm sieve_bias
xi vdda_modulator 0 inp inn vrefp vrefn vcm vbn vcn vbp vcp vbcm clk chop d db phi2 sieve_modulator

.control
set num_threads=1
option klu
save vbn vcn vbp vcp vbcm i(vmeter_bias) i(vmeter_modulator) i(vmeter_ibias)
let tclk = 1/1.152e6
let run_end = 10*tclk
tran 1n $&run_end 0 1n
let window_start = 6*tclk
let window_end = 10*tclk
.include $ROOT/benches/include/bias_disturbance_measure.spice

* supply and input currents of the bias network and the modulator's supply, same window
meas tran bias_supply avg i(vmeter_bias) from=$&window_start to=$&window_end
meas tran bias_input avg i(vmeter_ibias) from=$&window_start to=$&window_end
meas tran modulator_supply avg i(vmeter_modulator) from=$&window_start to=$&window_end
let bias_supply_ua = 1e6*bias_supply
let bias_input_ua = 1e6*bias_input
let modulator_supply_ua = 1e6*modulator_supply
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_input_ua = $&bias_input_ua"
echo "modulator_supply_ua = $&modulator_supply_ua"
rusage time
.endc
.end

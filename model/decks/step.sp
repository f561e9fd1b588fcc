step: settling time constant and slew rate of a full-scale integrator step in phi2
.include $ROOT/benches/include/core_bench.spice

* D alternates from the first cycle, changing in mid phi1
vdforce dforce 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vdbforce dbforce 0 pulse({vdd} 0 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vchop chop_source 0 {vdd}
rchop chop_source chop 1k

* 0.6 Vref against the DAC from cycle 5 on, the edge of the input range, so each packet is the
* largest the modulator meets and the output steps between about -0.26 V and +0.25 V. The input
* moves in mid phi1, because a step in phi2 would couple through the chopper into the summing
* nodes and read as settling.
vinp inp_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level+0.24}
+ {6.25*tclk} {vcm_level+0.24} {6.25*tclk+1n} {vcm_level-0.24} {7.25*tclk} {vcm_level-0.24}
+ {7.25*tclk+1n} {vcm_level+0.24} {8.25*tclk} {vcm_level+0.24} {8.25*tclk+1n} {vcm_level-0.24})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level-0.24}
+ {6.25*tclk} {vcm_level-0.24} {6.25*tclk+1n} {vcm_level+0.24} {7.25*tclk} {vcm_level+0.24}
+ {7.25*tclk+1n} {vcm_level-0.24} {8.25*tclk} {vcm_level-0.24} {8.25*tclk+1n} {vcm_level+0.24})
rinn inn_source inn 1k

.control
set num_threads=1
save outp outn p2 p2d vdda
option reltol=1e-5
tran 0.2n 7.84u 0 1n
let tclk = 1/1.152e6
.include $ROOT/model/decks/measure_step.spice
let tau_ns = 1e9*tau_worst
let slew_v_per_us = 1e-6*slew_worst
let phi2_ns = 1e9*window_worst
echo "step_failed = $&failed"
echo "tau_ns = $&tau_ns"
echo "slew_v_per_us = $&slew_v_per_us"
echo "phi2_ns = $&phi2_ns"
.endc
.end

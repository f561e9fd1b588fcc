step: settling time constant and slew rate of a full-scale integrator step in phi2
.include $ROOT/benches/include/core_bench.spice

.include $ROOT/benches/include/settle_stimulus.spice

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

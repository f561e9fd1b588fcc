dual power: analog supply of the dual analyzer with the 0.5 Vref tone, parallel mode
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_dual_bench.spice
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=1" "+harmonic=1" "+periods=2" "+loopback=0"]

.control
set num_threads=1
save i(vdda) vdda
tran 10n 34.8u 0 20n
.include $ROOT/benches/include/measure_power.spice
rusage time
.endc
.end

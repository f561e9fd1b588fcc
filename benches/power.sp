power: analog supply of the analyzer with the 0.5 Vref tone, averaged over clocks 20 to 40
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
set num_threads=1
save i(vdda) vdda
tran 10n 34.8u 0 20n
.include $ROOT/benches/include/measure_power.spice
rusage time
.endc
.end

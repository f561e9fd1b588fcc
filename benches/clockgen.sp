clock generator: non-overlap, chopper latch timing, dac gating and supply current
.include $ROOT/benches/include/clockgen_bench.spice

.control
set num_threads=1
.include $ROOT/benches/include/run_clockgen.spice
rusage time
.endc

.end

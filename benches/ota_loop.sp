ota loop: loop gain of the core held in phi1 and in phi2, probes at the pin pairs
.include $ROOT/benches/include/loop_bench.spice

.control
set num_threads=1
.include $ROOT/benches/include/loop_operating_point.spice
.include $ROOT/benches/include/measure_loop.spice
rusage time
.endc
.end

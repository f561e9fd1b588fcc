tone: 0.5 Vref fundamental at 30 degrees, M = 2, in phase then quadrature
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
.include $ROOT/benches/include/time_shared_run.spice

set modulator = xdut.xi
set bit_node = d
set label = ""
set boundaries = ( 0 144 288 432 576 )
.include $ROOT/benches/include/read_boundaries.spice
rusage time
.endc
.end

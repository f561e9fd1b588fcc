zero: inputs at VCM through their source resistors, M = 2
.param tone_amp=0 tone_phase=0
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

tone_225: 0.5 Vref fundamental at 225 degrees, M = 2, in phase then quadrature
* At 225 degrees both signatures have the opposite sign to those at 30 degrees, and they are of
* equal size, where quantization costs the amplitude most.
.param tone_amp=0.4 tone_phase=225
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

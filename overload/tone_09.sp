overload at 0.9 Vref: fundamental at 30 degrees, M = 2, in phase then quadrature
.param tone_amp=0.72 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
.include $ROOT/benches/include/time_shared_run.spice

* the integrator's swing over both windows
let vdiff = v(xdut.xi.outp) - v(xdut.xi.outn)
let swing_high_v = 0
let swing_low_v = 0
let window_start = 12*tclk
meas tran swing_high_v max vdiff from=$&window_start to=$&window_end
meas tran swing_low_v min vdiff from=$&window_start to=$&window_end
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"

set modulator = xdut.xi
set bit_node = d
set label = ""
set boundaries = ( 0 144 288 432 576 )
.include $ROOT/benches/include/read_boundaries.spice
rusage time
.endc
.end

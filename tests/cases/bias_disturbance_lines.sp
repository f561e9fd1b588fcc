bias disturbance measurement on bias lines of known shapes
* tests/test_bias_disturbance.py writes one source a bias line and the window's ends into the
* upper-case placeholders below; the measurement's path goes in place of the last
SOURCES
.control
tran 1n 10u 0 1n
let window_start = START
let window_end = END
.include MEASURE
.endc
.end

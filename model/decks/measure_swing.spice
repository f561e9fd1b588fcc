* output at the end of phi2 in clocks 11 and 12 and in clocks 33 and 34, the last two of each
* held run. Reads vdiff and tclk, and leaves first_end, first_move, second_end and second_move.
let first_before = -100
let first_end = -100
let second_before = -100
let second_end = -100
let at_first_before = 11*tclk - 2e-9
let at_first_end = 12*tclk - 2e-9
let at_second_before = 33*tclk - 2e-9
let at_second_end = 34*tclk - 2e-9
meas tran first_before find vdiff at=$&at_first_before
meas tran first_end find vdiff at=$&at_first_end
meas tran second_before find vdiff at=$&at_second_before
meas tran second_end find vdiff at=$&at_second_end
let first_move = first_end - first_before
let second_move = second_end - second_before

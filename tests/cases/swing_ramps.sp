swing measurement on a differential output that ramps to one rail, then to the other
.include params.spice
.param tclk={1/1.152e6}

* to first_level by 8 cycles, then from 12.25 cycles to second_level by second_at cycles
voutp outp 0 pwl(0 0 {8*tclk} {first_level} {12.25*tclk} {first_level} {second_at*tclk} {second_level}
+ {40*tclk} {second_level})
voutn outn 0 0

.control
set num_threads=1
tran 5n 29.52u
let tclk = 1/1.152e6
let vdiff = v(outp) - v(outn)
.include MEASURE
echo "swing_first_v = $&first_end"
echo "swing_first_move_v = $&first_move"
echo "swing_second_v = $&second_end"
echo "swing_second_move_v = $&second_move"
.endc
.end

signature words and share of ones of D on a known readout bus
.include params.spice
.param tclk={1/1.152e6}

vdda vdda 0 1.8
vd d 0 pulse(0 1.8 {0.3*tclk} 1n 1n {share*tclk - 1n} {tclk})

* readout bus, one volt a set bit
.include bus.spice

.control
tran 10n 520u 0 200n
let window_end = (11 + 576)/1.152e6
.include MEASURE
echo "finished = $&finished"
echo "word_0 = $&word_0"
echo "word_1 = $&word_1"
echo "word_2 = $&word_2"
echo "word_3 = $&word_3"
echo "overload_0 = $&overload_0"
echo "overload_1 = $&overload_1"
echo "overload_2 = $&overload_2"
echo "overload_3 = $&overload_3"
set bit_node = d
let tclk = 1/1.152e6
let from_time = 12*tclk
let to_time = 588*tclk
.include ones.spice
echo "ones_pct = $&ones_pct"
.endc
.end

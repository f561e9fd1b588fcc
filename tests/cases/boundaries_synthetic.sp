boundary states and bits on known waveforms
.include params.spice
.param tclk={1/1.152e6}

vdda vdda 0 1.8
vrefp vrefp 0 1.25
vrefn vrefn 0 0.45

* the output difference is +va late in each clock and -va early in it, plus a slow ramp
.subckt dut
vp outp 0 pulse({0.85 - va} {0.85 + va} {0.5*tclk} 1n 1n {0.5*tclk - 2n} {tclk})
vn outn 0 pwl(0 0.85 512u {0.85 - ramp})
.ends dut
xdut dut

* D late in each clock at dlate, early at dearly
vd d 0 pulse({dearly} {dlate} {0.5*tclk} 1n 1n {0.5*tclk - 2n} {tclk})

.control
tran 10n 512u 0 10n
let tclk = 1/1.152e6
set modulator = xdut
set bit_node = d
set label = ""
set boundaries = ( 0 144 288 432 576 )
.include MEASURE
.endc
.end

settle measurement on exponential steps of known time constant
.include params.spice
.param tclk={1/1.152e6}
.param first={7.5*tclk + 5.25n}
.param second={8.5*tclk + 5.25n}

vdda vdda 0 1.8
vp2 p2 0 pulse(0 1.8 {0.5*tclk + 5n} 0.5n 0.5n {0.5*tclk - 6n} {tclk})
bdiff vdiff 0 v = time < first ? -0.25 :
+ (time < second ? -0.25 + 0.5*(1 - exp(-(time - first)/tau_first))
+ : 0.25 - 0.5*(1 - exp(-(time - second)/tau_second)))
boutp outp 0 v = 0.9 + v(vdiff)/2
boutn outn 0 v = 0.9 - v(vdiff)/2

.control
tran 0.2n 7.84u 0 1n
let tclk = 1/1.152e6
.include MEASURE
echo "settle_ns = $&worst"
.endc
.end

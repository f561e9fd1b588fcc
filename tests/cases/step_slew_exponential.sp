step measurement on steps that jump back, slew and settle with known rates
.include params.spice
.param tclk={1/1.152e6}

* P2 rises 5 ns into the second half of each cycle and P2D 2 ns later, both 0.5 ns edges, and P2
* falls 6 ns before the cycle ends
vdda vdda 0 1.8
vp2 p2 0 pulse(0 1.8 {0.5*tclk + 5n} 0.5n 0.5n {0.5*tclk - 6n} {tclk})
vp2d p2d 0 pulse(0 1.8 {0.5*tclk + 7n} 0.5n 0.5n {0.5*tclk - 8n} {tclk})

* -0.25 V to +0.25 V in cycle 7, back in cycle 8, each from P2D at half swing: a 1 ns jump of
* kick times the step against it, a ramp at the slew rate, and an exponential tail that joins
* the ramp with the same slope
.param first={7.5*tclk + 7.25n}
.param second={8.5*tclk + 7.25n}
.param knee_first={1n + ((1 + kick)*0.5 - slew_first*tau_first)/slew_first}
.param knee_second={1n + ((1 + kick)*0.5 - slew_second*tau_second)/slew_second}
bup up 0 v = time < first + 1n ? -0.25 - kick*0.5*(time - first)/1n :
+ (time < first + knee_first ? -0.25 - kick*0.5 + slew_first*(time - first - 1n) :
+ 0.25 - slew_first*tau_first*exp(-(time - first - knee_first)/tau_first))
bdown down 0 v = time < second + 1n ? 0.25 + kick*0.5*(time - second)/1n :
+ (time < second + knee_second ? 0.25 + kick*0.5 - slew_second*(time - second - 1n) :
+ -0.25 + slew_second*tau_second*exp(-(time - second - knee_second)/tau_second))
bdiff vdiff 0 v = time < first ? -0.25 : (time < second ? v(up) : v(down))
boutp outp 0 v = 0.9 + v(vdiff)/2
boutn outn 0 v = 0.9 - v(vdiff)/2

.control
tran 0.1n 7.84u 0 0.1n
let tclk = 1/1.152e6
.include MEASURE
let tau_ns = 1e9*tau_worst
let slew_v_per_us = 1e-6*slew_worst
let phi2_ns = 1e9*window_worst
echo "step_failed = $&failed"
echo "tau_ns = $&tau_ns"
echo "slew_v_per_us = $&slew_v_per_us"
echo "phi2_ns = $&phi2_ns"
.endc
.end

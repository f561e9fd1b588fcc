startup measurement on a common mode of known time constant
.include params.spice

.subckt analyzer_outputs
bcm cm 0 v = 0.85 + (time < 5u ? -0.5 : -0.1*exp(-(time - 5u)/tau)) + bump*(time > 20u ? 1 : 0)
rcm cm 0 1k
bp outp 0 v = v(cm) + 0.2
bn outn 0 v = v(cm) - 0.2
.ends analyzer_outputs

.subckt analyzer
xi analyzer_outputs
.ends analyzer

xdut analyzer
vcm vcm 0 0.85

.control
tran 10n 40u 0 20n
let tclk = 1/1.152e6
.include MEASURE
echo "settle_us = $&settled_at"
.endc
.end

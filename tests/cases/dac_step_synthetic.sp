dac step measurement on steps of known size and a known reference current
.include params.spice
.param tclk={1/1.152e6}

vrefp refp_pin 0 1.25
vrefp_meter refp_pin vrefp 0
vrefn refn_pin 0 0.45
vrefn_meter refn_pin vrefn 0
* a current drawn from each reference in the middle of every phi1
iload_p vrefp 0 pulse(0 {ipos} {0.2*tclk} 1n 1n {0.2*tclk} {tclk})
iload_n vrefn 0 pulse(0 {-ineg} {0.2*tclk} 1n 1n {0.2*tclk} {tclk})

* the output steps by +-(1 + error) Vref/3 in every phi2, plus a constant drift a cycle
bstep vdiff 0 v = (floor(time/tclk + 0.5) - 2*floor(time/(2*tclk) + 0.25))*(1 + error)*0.8/3
+ + drift*floor(time/tclk + 0.5)
boutp outp 0 v = 0.85 + v(vdiff)/2
boutn outn 0 v = 0.85 - v(vdiff)/2

.control
tran 2n 7.82u 0 2n
let tclk = 1/1.152e6
.include MEASURE
echo "step_error_pct = $&step_error"
echo "iref_phi1_ua = $&iref_ua"
.endc
.end

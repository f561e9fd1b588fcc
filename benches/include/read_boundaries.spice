* integrator state in DAC steps (Cdac Vref / Cf) before samples 0, 144 and 288 of each window,
* read at the end of the phi2 that precedes the sample's phi1, and the bit that the comparator
* decides on it, read in the sample's phi2
let vstate = (v(xdut.outp) - v(xdut.outn))/((v(vrefp) - v(vrefn))/3)
foreach boundary 0 144 288 432 576
  let when_read = (11 + $boundary)*tclk - 2e-9
  let state_now = -100
  meas tran state_now find vstate at=$&when_read
  echo "state_$boundary = $&state_now"
  let when_bit = (11.75 + $boundary)*tclk
  let level_now = -100
  meas tran level_now find v(d) at=$&when_bit
  let bit_now = 0
  if level_now gt -50
    let bit_now = 2*(level_now gt v(vdda)[0]/2) - 1
  end
  echo "bit_$boundary = $&bit_now"
end

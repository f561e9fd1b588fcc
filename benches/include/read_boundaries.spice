* Integrator state in DAC steps (Cdac Vref / Cf) before each boundary sample, read at the end of
* the phi2 that precedes the sample's phi1, and the bit that the comparator decides on it, read
* in the sample's phi2. The deck sets modulator (the instance path), bit_node, label (appended to
* each figure's name) and boundaries (samples counted from the first window's start).
let vstate = (v({$modulator}.outp) - v({$modulator}.outn))/((v(vrefp) - v(vrefn))/3)
foreach boundary $boundaries
  let when_read = (11 + $boundary)*tclk - 2e-9
  let state_now = -100
  meas tran state_now find vstate at=$&when_read
  echo "state{$label}_$boundary = $&state_now"
  let when_bit = (11.75 + $boundary)*tclk
  let level_now = -100
  meas tran level_now find v({$bit_node}) at=$&when_bit
  let bit_now = 0
  if level_now gt -50
    let bit_now = 2*(level_now gt v(vdda)[0]/2) - 1
  end
  echo "bit{$label}_$boundary = $&bit_now"
end

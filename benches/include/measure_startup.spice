* the first end of phi2 after which the output common mode stays within 20 mV of VCM, read at
* every clock from the sixth to the 45th; reads v(xdut.xi.outp), v(xdut.xi.outn), v(vcm) and tclk,
* leaves settled_at in us, 40 if it never settles
let ocm_error = abs(0.5*(v(xdut.xi.outp) + v(xdut.xi.outn)) - v(vcm))

* the common mode is read at the end of every phi2 after the ramp
let settled_at = -1
let cycle = 6
while cycle le 45
  let when_read = cycle*tclk - 2e-9
  let cm_offset = 1
  meas tran cm_offset find ocm_error at=$&when_read
  if cm_offset gt 0.02
    let settled_at = -1
  else
    if settled_at lt 0
      let settled_at = when_read*1e6
    end
  end
  let cycle = cycle + 1
end
if settled_at lt 0
  let settled_at = 40
end

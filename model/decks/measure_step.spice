* time constant, slew rate and window of the full-scale steps of cycles 7 and 8, each from P2D
* rising to P2 falling; reads v(outp), v(outn), v(p2), v(p2d), v(vdda) and tclk, and leaves the
* longer tau, the lower slew rate and the shorter window in tau_worst, slew_worst and window_worst

* The packet starts when the bottom plates move at P2D, not at P2. The output first jumps against
* the step through the capacitors, so the slew rate is the steepest slope in the step's direction.
let vhalf = v(vdda)[0]/2
let vdiff = v(outp) - v(outn)
let slope = deriv(vdiff)
let tau_worst = 0
let slew_worst = 1e30
let window_worst = 1
let failed = 0
foreach cycle 7 8
  let phase_start = ($cycle + 0.5)*tclk
  let tstart = -1
  let tend = -1
  let vbegin = -100
  let vfinal = -100
  let tcoarse = -1
  let tfine = -1
  let steepest = -1e30
  meas tran tstart when v(p2d)=$&vhalf rise=1 from=$&phase_start
  meas tran tend when v(p2)=$&vhalf fall=1 from=$&tstart
  if (tstart lt phase_start) or (tend le tstart)
    let failed = failed + 1
    let tstart = phase_start
    let tend = phase_start + tclk/4
  end
  let tsettled = tend - 2e-9
  meas tran vbegin find vdiff at=$&tstart
  meas tran vfinal find vdiff at=$&tsettled
  let step = vfinal - vbegin
  let direction = step/abs(step)

  * tail time constant from 1% to 0.1% of the step, long after the slewing
  let remaining = abs(vdiff - vfinal)/abs(step)
  meas tran tcoarse when remaining=1e-2 cross=last from=$&tstart to=$&tsettled
  meas tran tfine when remaining=1e-3 cross=last from=$&tstart to=$&tsettled

  * steepest slope in the step's direction
  let directed = direction*slope
  meas tran steepest max directed from=$&tstart to=$&tsettled
  if (tcoarse le tstart) or (tfine le tcoarse) or (steepest le 0)
    let failed = failed + 1
  end
  let tau = (tfine - tcoarse)/ln(10)
  let window = tend - tstart
  echo "step_v_cycle$cycle = $&step"
  if tau gt tau_worst
    let tau_worst = tau
  end
  if steepest lt slew_worst
    let slew_worst = steepest
  end
  if window lt window_worst
    let window_worst = window
  end
end

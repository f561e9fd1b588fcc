* settling of the differential output to 0.1% of its step in phi2 of cycles 7 and 8, from P2
* rising; reads v(outp), v(outn), v(p2), v(vdda) and tclk, leaves the worse in worst (ns)
let vhalf = v(vdda)[0]/2
let vdiff = v(outp) - v(outn)
let worst = 0
foreach cycle 7 8
  let phase_start = ($cycle + 0.5)*tclk
  let phase_end = ($cycle + 1)*tclk - 2e-9
  let tp2 = -1
  let vfinal = -100
  let vbegin = -100
  let tlast = -1
  meas tran tp2 when v(p2)=$&vhalf rise=1 from=$&phase_start
  if tp2 lt 0
    let tp2 = phase_start
  end
  meas tran vfinal find vdiff at=$&phase_end
  meas tran vbegin find vdiff at=$&tp2
  let band = 1e-3*abs(vfinal - vbegin)
  let outside = abs(vdiff - vfinal) - band
  meas tran tlast when outside=0 cross=last from=$&tp2 to=$&phase_end
  let took = (tlast - tp2)*1e9
  if tlast lt 0
    let took = 1000
  end
  if tp2 eq phase_start
    let took = 1000
  end
  if took gt worst
    let worst = took
  end
end

* loop gain of the copies 1.. (phi1) and 2.. (phi2) by double injection, and the worse of the
* two phases; reads each copy's pin nodes (gp_1vd ...) and probe sources (v.x1id.vdp ...)
ac dec 40 100 10g
let gain_worst = 1e9
let pm_diff_worst = 1e9
let pm_cm_worst = 1e9
let fc_worst = 1e18
foreach phase 1 2
  let gate = v(gp_{$phase}vd) - v(gn_{$phase}vd)
  let amp = (v(outp_{$phase}vd) - v(outn_{$phase}vd))/gate
  let tv = -(v(sp_{$phase}vd) - v(sn_{$phase}vd))/gate
  let ix = i(v.x{$phase}id.vdp) - i(v.x{$phase}id.vdn)
  let ti = ix/(1 - ix)
  let loop_diff = (tv*ti - 1)/(tv + ti + 2)
  let tvc = -v(cms_{$phase}vc)/v(cmg_{$phase}vc)
  let ixc = i(v.x{$phase}ic.vcp)
  let tic = ixc/(1 - ixc)
  let loop_common = (tvc*tic - 1)/(tvc + tic + 2)

  let amp_db = db(amp)
  let diff_db = db(loop_diff)
  let diff_deg = 180/pi*cph(loop_diff)
  let common_db = db(loop_common)
  let common_deg = 180/pi*cph(loop_common)
  wrdata loop_gain_phi{$phase}.txt diff_db diff_deg
  let gain_low = amp_db[0]
  let fc = -1
  let phase_at = -1000
  let fc_common = -1
  let phase_common_at = -1000
  meas ac fc when diff_db=0 fall=1
  meas ac phase_at find diff_deg at=$&fc
  meas ac fc_common when common_db=0 fall=1
  meas ac phase_common_at find common_deg at=$&fc_common
  let pm_diff = 180 + phase_at
  let pm_common = 180 + phase_common_at
  let fc_mhz = fc/1e6
  let fc_common_mhz = fc_common/1e6
  echo "dc_gain_db_phi$phase = $&gain_low"
  echo "pm_diff_deg_phi$phase = $&pm_diff"
  echo "pm_cm_deg_phi$phase = $&pm_common"
  echo "crossover_mhz_phi$phase = $&fc_mhz"
  echo "cm_crossover_mhz_phi$phase = $&fc_common_mhz"
  if gain_low lt gain_worst
    let gain_worst = gain_low
  end
  if pm_diff lt pm_diff_worst
    let pm_diff_worst = pm_diff
  end
  if pm_common lt pm_cm_worst
    let pm_cm_worst = pm_common
  end
  if fc lt fc_worst
    let fc_worst = fc
  end
end
let crossover = fc_worst/1e6
echo "dc_gain_db = $&gain_worst"
echo "pm_diff_deg = $&pm_diff_worst"
echo "pm_cm_deg = $&pm_cm_worst"
echo "crossover_mhz = $&crossover"

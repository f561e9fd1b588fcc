* step per bit of cycles 4 to 7 against a third of the reference, and the reference current in
* the quiet part of phi1; reads v(outp), v(outn), v(vrefp), v(vrefn), i(vrefp_meter),
* i(vrefn_meter) and tclk, leaves step_error (%) and iref_ua
let vdiff = v(outp) - v(outn)
let vref = v(vrefp) - v(vrefn)

* steps of cycles 4 to 7, each read at the end of phi2 against Cdac / Cf = 2/6. An even count
* of alternating steps takes out any constant charge a cycle adds.
let step_sum = 0
let ref_sum = 0
let iref_worst = 0
foreach cycle 4 5 6 7
  let before = ($cycle)*tclk - 2e-9
  let after = ($cycle + 1)*tclk - 2e-9
  let v_before = -100
  let v_after = -100
  let vref_now = -100
  meas tran v_before find vdiff at=$&before
  meas tran v_after find vdiff at=$&after
  meas tran vref_now find vref at=$&after
  let step_sum = step_sum + abs(v_after - v_before)
  let ref_sum = ref_sum + vref_now/3

  * phi1 from 40 ns after its start to 10 ns before its end
  let quiet_from = ($cycle)*tclk + 40e-9
  let quiet_to = ($cycle + 0.5)*tclk - 10e-9
  let iref_pos = 1
  let iref_neg = 1
  meas tran iref_pos avg i(vrefp_meter) from=$&quiet_from to=$&quiet_to
  meas tran iref_neg avg i(vrefn_meter) from=$&quiet_from to=$&quiet_to
  if abs(iref_pos) gt iref_worst
    let iref_worst = abs(iref_pos)
  end
  if abs(iref_neg) gt iref_worst
    let iref_worst = abs(iref_neg)
  end
end
let step_error = 100*(step_sum/ref_sum - 1)
let iref_ua = iref_worst*1e6

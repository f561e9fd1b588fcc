* loop gain of the copies heavy and light by double injection between OUT and FB, and the
* worse of the two; reads out_LOADv, fb_LOADv and the probe source v.xLOADi.vprobe
ac dec 40 1 1g
let gain_worst = 1e9
let pm_worst = 1e9
let fc_worst = 1e18
foreach load heavy light
  let tv = -v(out_{$load}v)/v(fb_{$load}v)
  let ix = i(v.x{$load}i.vprobe)
  let ti = ix/(1 - ix)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let gain_low = loop_db[0]
  let fc_$load = -1
  let phase_$load = -1000
  meas ac fc_$load when loop_db=0 fall=1
  let fc = fc_$load
  meas ac phase_$load find loop_deg at=$&fc
  let pm = 180 + phase_$load
  let fc_mhz = fc/1e6
  let gain_$load = gain_low
  let pm_$load = pm
  let ugf_$load = fc_mhz
  if gain_low lt gain_worst
    let gain_worst = gain_low
  end
  if pm lt pm_worst
    let pm_worst = pm
  end
  if fc lt fc_worst
    let fc_worst = fc
  end
end
let ugf = fc_worst/1e6
echo "dc_gain_heavy_db = $&gain_heavy"
echo "dc_gain_light_db = $&gain_light"
echo "pm_heavy_deg = $&pm_heavy"
echo "pm_light_deg = $&pm_light"
echo "ugf_heavy_mhz = $&ugf_heavy"
echo "ugf_light_mhz = $&ugf_light"
echo "dc_gain_db = $&gain_worst"
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf"

* non-overlap gaps, CHOP after the delayed phi1 and DAC drives in phi1, for the copies fast and
* slow over cycles 1 to 7, and the fast copy's supply current; reads v(vddfast), i(vsupfast)
* and the copies' phase, CP and DAC drive nodes
let vhalf = v(vddfast)[0]/2
let vtenth = v(vddfast)[0]/10
let period = 1/1.152e6
let first = 100e-9 + 0.25e-9
let cycles = 7

* edges of every cycle from the second on
* A measure that fails leaves its vector at the -1 written before it, which the checks below catch.
let gapmin = 1
let chopmin = 1
let dacbad = 0
let failed = 0
let k = 1
while k le cycles
  let rise = first + k*period
  let fall = rise + period/2
  foreach copy fast slow
    let tp1d = -1
    let tp2 = -1
    let tp2d = -1
    let tp1 = -1
    let tcp = -1
    let tcpb = -1
    let dp2max = -1
    let dbp2max = -1
    meas tran tp1d when v(p1d$copy)=$&vhalf fall=1 td=$&fall
    meas tran tp2 when v(p2$copy)=$&vhalf rise=1 td=$&fall
    meas tran tp2d when v(p2d$copy)=$&vhalf fall=1 td=$&rise
    meas tran tp1 when v(p1$copy)=$&vhalf rise=1 td=$&rise
    meas tran tcp when v(cp$copy)=$&vhalf cross=1 td=$&fall
    meas tran tcpb when v(cpb$copy)=$&vhalf cross=1 td=$&fall
    if tp1d lt 0 or tp2 lt 0 or tp2d lt 0 or tp1 lt 0 or tcp lt 0 or tcpb lt 0
      let failed = failed + 1
    else
      meas tran dp2max max v(dp2$copy) from=$&tp1 to=$&tp1d
      meas tran dbp2max max v(dbp2$copy) from=$&tp1 to=$&tp1d
      if dp2max lt 0 or dbp2max lt 0
        let failed = failed + 1
      end
      if tp2 - tp1d lt gapmin
        let gapmin = tp2 - tp1d
      end
      if tp1 - tp2d lt gapmin
        let gapmin = tp1 - tp2d
      end
      if tcp - tp1d lt chopmin
        let chopmin = tcp - tp1d
      end
      if tcpb - tp1d lt chopmin
        let chopmin = tcpb - tp1d
      end
      if dp2max gt vtenth or dbp2max gt vtenth
        let dacbad = dacbad + 1
      end
    end
  end
  let k = k + 1
end

* supply current of the 1 ps copy over six whole cycles
let avgfrom = first + period
let avgto = first + 7*period
meas tran ifast avg i(vsupfast) from=$&avgfrom to=$&avgto

if failed gt 0
  echo clockgen: $&failed cycle measures failed
else
  let gap_ns = gapmin*1e9
  let chop_after_p1d_ns = chopmin*1e9
  let dac_in_phi1 = dacbad
  let iavg_ua = -ifast*1e6
  print gap_ns
  print chop_after_p1d_ns
  print dac_in_phi1
  print iavg_ua
end

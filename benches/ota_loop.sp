ota loop: loop gain of the core held in phi1 and in phi2, probes at the pin pairs
.include $ROOT/benches/include/cells.spice

* Summing nodes and the CMFB sense node see only capacitors, so each gets a bench-only DC path
* that is open at every analysis frequency: 1e9 H from each output to its summing node, and a
* source that holds CMS where the refresh capacitors leave it in steady state.
* Loop gain is taken by double injection. Voltage injection alone reads the phi1 margin about
* 10 degrees high, because the summing node is driven through Cf and is not a low impedance.
.subckt held_core VDDA P1 P1B P1D P1DB P2 P2B P2D P2DB DP2 DP2B DBP2 DBP2B
+ vdiff=0 idiff=0 vcommon=0 icommon=0
xbias VDDA 0 IBIAS VBN VCN VBP VCP VBCM sieve_bias
ibias BIASRAIL IBIAS 5u
vbiasrail BIASRAIL 0 {vdd}
rbias IBIAS 0 10meg
xcore VDDA 0 INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA 0 DP2 DP2B DBP2 DBP2B OUTP OUTN SP SN GP GN CMS CMG sieve_core
xcomparator VDDA 0 OUTP OUTN 0 DOUT DBOUT sieve_comparator
cdout DOUT 0 20f
cdbout DBOUT 0 20f
rinp VCM INP 1k
rinn VCM INN 1k

* references of each copy its own, so no copy's probe reaches another
vcm VCMSOURCE 0 0.85
rcm VCMSOURCE VCM 50
ccm VCM 0 100p
vrefp REFPSOURCE 0 1.25
rrefp REFPSOURCE VREFP 50
crefp VREFP 0 100p
vrefn REFNSOURCE 0 0.45
rrefn REFNSOURCE VREFN 50
crefn VREFN 0 100p

* probes
vdp GP SP dc 0 ac {vdiff/2}
vdn GN SN dc 0 ac {vdiff/2} 180
idp 0 GP dc 0 ac {idiff/2}
idn 0 GN dc 0 ac {idiff/2} 180
vcp CMG CMS dc 0 ac {vcommon}
icp 0 CMG dc 0 ac {icommon}

* steady-state paths
lholdp OUTP SN 1e9
lholdn OUTN SP 1e9
bhold CMSHOLD 0 v = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
lholdc CMSHOLD CMS 1e9
.ends held_core

vdda vdda 0 {vdd}
vhigh high 0 {vdd}

* phi1 held: references off, chopper straight
.subckt phi1_core VDDA HIGH vdiff=0 idiff=0 vcommon=0 icommon=0
xheld VDDA HIGH 0 HIGH 0 0 HIGH 0 HIGH 0 HIGH 0 HIGH held_core
+ vdiff={vdiff} idiff={idiff} vcommon={vcommon} icommon={icommon}
.ends phi1_core

* phi2 held with D high: VREFP on the SN side, VREFN on the SP side
.subckt phi2_core VDDA HIGH vdiff=0 idiff=0 vcommon=0 icommon=0
xheld VDDA 0 HIGH 0 HIGH HIGH 0 HIGH 0 HIGH 0 0 HIGH held_core
+ vdiff={vdiff} idiff={idiff} vcommon={vcommon} icommon={icommon}
.ends phi2_core

x1vd vdda high phi1_core vdiff=1
x1id vdda high phi1_core idiff=1
x1vc vdda high phi1_core vcommon=1
x1ic vdda high phi1_core icommon=1
x2vd vdda high phi2_core vdiff=1
x2id vdda high phi2_core idiff=1
x2vc vdda high phi2_core vcommon=1
x2ic vdda high phi2_core icommon=1

.control
set num_threads=1
foreach phase 1 2
  save x{$phase}vd.xheld.gp x{$phase}vd.xheld.gn x{$phase}vd.xheld.sp x{$phase}vd.xheld.sn
  save x{$phase}vd.xheld.outp x{$phase}vd.xheld.outn x{$phase}vd.xheld.vcm
  save x{$phase}vc.xheld.cms x{$phase}vc.xheld.cmg
  save v.x{$phase}id.xheld.vdp#branch v.x{$phase}id.xheld.vdn#branch v.x{$phase}ic.xheld.vcp#branch
end

* operating point: output common mode and saturation of every amplifier device
op
set devices = ( xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3a.msky130_fd_pr__nfet_01v8 xm3b.msky130_fd_pr__nfet_01v8 xm3c.msky130_fd_pr__nfet_01v8 xm4a.msky130_fd_pr__pfet_01v8 xm4b.msky130_fd_pr__pfet_01v8 xm4c.msky130_fd_pr__pfet_01v8 xm4d.msky130_fd_pr__pfet_01v8 xm4e.msky130_fd_pr__pfet_01v8 xm4f.msky130_fd_pr__pfet_01v8 xm4g.msky130_fd_pr__pfet_01v8 xm5a.msky130_fd_pr__pfet_01v8 xm5b.msky130_fd_pr__pfet_01v8 xm5c.msky130_fd_pr__pfet_01v8 xm5d.msky130_fd_pr__pfet_01v8 xm5e.msky130_fd_pr__pfet_01v8 xm5f.msky130_fd_pr__pfet_01v8 xm5g.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__nfet_01v8 xm12.msky130_fd_pr__nfet_01v8 xm13.msky130_fd_pr__nfet_01v8 )
let ocm_worst = 0
let sat_fail = 0
let sat_margin = 1
foreach phase 1 2
  let ocm = 1e3*abs(0.5*(v(x{$phase}vd.xheld.outp) + v(x{$phase}vd.xheld.outn)) - v(x{$phase}vd.xheld.vcm))
  if ocm gt ocm_worst
    let ocm_worst = ocm
  end
  foreach device $devices
    let headroom = @m.x{$phase}vd.xheld.xcore.xota.{$device}[vds] - @m.x{$phase}vd.xheld.xcore.xota.{$device}[vdsat]
    if headroom lt 0
      let sat_fail = sat_fail + 1
      echo "out of saturation in phi$phase: $device"
    end
    if headroom lt sat_margin
      let sat_margin = headroom
    end
  end
end
let sat_margin_mv = 1e3*sat_margin
echo "ocm_error_mv = $&ocm_worst"
echo "sat_fail = $&sat_fail"
echo "sat_margin_mv = $&sat_margin_mv"

.include $ROOT/benches/include/measure_loop.spice
.endc
.end

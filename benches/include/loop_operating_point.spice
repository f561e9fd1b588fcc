* saves of the loop measure, then the operating point of the copies of loop_bench.spice
foreach phase 1 2
  save gp_{$phase}vd gn_{$phase}vd sp_{$phase}vd sn_{$phase}vd
  save outp_{$phase}vd outn_{$phase}vd vcm_{$phase}vd
  save cms_{$phase}vc cmg_{$phase}vc
  save v.x{$phase}id.vdp#branch v.x{$phase}id.vdn#branch v.x{$phase}ic.vcp#branch
  save vbn_{$phase}vd vcn_{$phase}vd vbp_{$phase}vd vcp_{$phase}vd cmg_{$phase}vd
end
save vdda
save xcore_1vd.xota.tail xcore_1vd.xota.foldp xcore_1vd.xota.foldn
save xcore_1vd.xota.sinkp xcore_1vd.xota.sinkn
save xcore_2vd.xota.tail xcore_2vd.xota.foldp xcore_2vd.xota.foldn
save xcore_2vd.xota.sinkp xcore_2vd.xota.sinkn

* operating point: output common mode, and saturation of every amplifier device read from its
* replica, because extraction renumbers the devices of the core
op
let bias = v(xcore_1vd.xota.foldn)
alter vrd1_1 dc = $&bias
let bias = v(gp_1vd)
alter vrg1_1 dc = $&bias
let bias = v(xcore_1vd.xota.tail)
alter vrs1_1 dc = $&bias
let bias = v(xcore_1vd.xota.foldp)
alter vrd1_2 dc = $&bias
let bias = v(gn_1vd)
alter vrg1_2 dc = $&bias
let bias = v(xcore_1vd.xota.tail)
alter vrs1_2 dc = $&bias
let bias = v(xcore_1vd.xota.tail)
alter vrd1_3 dc = $&bias
let bias = v(vbn_1vd)
alter vrg1_3 dc = $&bias
let bias = v(xcore_1vd.xota.foldp)
alter vrd1_4 dc = $&bias
let bias = v(vbp_1vd)
alter vrg1_4 dc = $&bias
let bias = v(vdda)
alter vrs1_4 dc = $&bias
let bias = v(xcore_1vd.xota.foldn)
alter vrd1_5 dc = $&bias
let bias = v(vbp_1vd)
alter vrg1_5 dc = $&bias
let bias = v(vdda)
alter vrs1_5 dc = $&bias
let bias = v(outp_1vd)
alter vrd1_6 dc = $&bias
let bias = v(vcp_1vd)
alter vrg1_6 dc = $&bias
let bias = v(xcore_1vd.xota.foldp)
alter vrs1_6 dc = $&bias
let bias = v(outn_1vd)
alter vrd1_7 dc = $&bias
let bias = v(vcp_1vd)
alter vrg1_7 dc = $&bias
let bias = v(xcore_1vd.xota.foldn)
alter vrs1_7 dc = $&bias
let bias = v(outp_1vd)
alter vrd1_8 dc = $&bias
let bias = v(vcn_1vd)
alter vrg1_8 dc = $&bias
let bias = v(xcore_1vd.xota.sinkp)
alter vrs1_8 dc = $&bias
let bias = v(outn_1vd)
alter vrd1_9 dc = $&bias
let bias = v(vcn_1vd)
alter vrg1_9 dc = $&bias
let bias = v(xcore_1vd.xota.sinkn)
alter vrs1_9 dc = $&bias
let bias = v(xcore_1vd.xota.sinkp)
alter vrd1_10 dc = $&bias
let bias = v(vbn_1vd)
alter vrg1_10 dc = $&bias
let bias = v(xcore_1vd.xota.sinkn)
alter vrd1_11 dc = $&bias
let bias = v(vbn_1vd)
alter vrg1_11 dc = $&bias
let bias = v(xcore_1vd.xota.sinkp)
alter vrd1_12 dc = $&bias
let bias = v(cmg_1vd)
alter vrg1_12 dc = $&bias
let bias = v(xcore_1vd.xota.sinkn)
alter vrd1_13 dc = $&bias
let bias = v(cmg_1vd)
alter vrg1_13 dc = $&bias
let bias = v(xcore_2vd.xota.foldn)
alter vrd2_1 dc = $&bias
let bias = v(gp_2vd)
alter vrg2_1 dc = $&bias
let bias = v(xcore_2vd.xota.tail)
alter vrs2_1 dc = $&bias
let bias = v(xcore_2vd.xota.foldp)
alter vrd2_2 dc = $&bias
let bias = v(gn_2vd)
alter vrg2_2 dc = $&bias
let bias = v(xcore_2vd.xota.tail)
alter vrs2_2 dc = $&bias
let bias = v(xcore_2vd.xota.tail)
alter vrd2_3 dc = $&bias
let bias = v(vbn_2vd)
alter vrg2_3 dc = $&bias
let bias = v(xcore_2vd.xota.foldp)
alter vrd2_4 dc = $&bias
let bias = v(vbp_2vd)
alter vrg2_4 dc = $&bias
let bias = v(vdda)
alter vrs2_4 dc = $&bias
let bias = v(xcore_2vd.xota.foldn)
alter vrd2_5 dc = $&bias
let bias = v(vbp_2vd)
alter vrg2_5 dc = $&bias
let bias = v(vdda)
alter vrs2_5 dc = $&bias
let bias = v(outp_2vd)
alter vrd2_6 dc = $&bias
let bias = v(vcp_2vd)
alter vrg2_6 dc = $&bias
let bias = v(xcore_2vd.xota.foldp)
alter vrs2_6 dc = $&bias
let bias = v(outn_2vd)
alter vrd2_7 dc = $&bias
let bias = v(vcp_2vd)
alter vrg2_7 dc = $&bias
let bias = v(xcore_2vd.xota.foldn)
alter vrs2_7 dc = $&bias
let bias = v(outp_2vd)
alter vrd2_8 dc = $&bias
let bias = v(vcn_2vd)
alter vrg2_8 dc = $&bias
let bias = v(xcore_2vd.xota.sinkp)
alter vrs2_8 dc = $&bias
let bias = v(outn_2vd)
alter vrd2_9 dc = $&bias
let bias = v(vcn_2vd)
alter vrg2_9 dc = $&bias
let bias = v(xcore_2vd.xota.sinkn)
alter vrs2_9 dc = $&bias
let bias = v(xcore_2vd.xota.sinkp)
alter vrd2_10 dc = $&bias
let bias = v(vbn_2vd)
alter vrg2_10 dc = $&bias
let bias = v(xcore_2vd.xota.sinkn)
alter vrd2_11 dc = $&bias
let bias = v(vbn_2vd)
alter vrg2_11 dc = $&bias
let bias = v(xcore_2vd.xota.sinkp)
alter vrd2_12 dc = $&bias
let bias = v(cmg_2vd)
alter vrg2_12 dc = $&bias
let bias = v(xcore_2vd.xota.sinkn)
alter vrd2_13 dc = $&bias
let bias = v(cmg_2vd)
alter vrg2_13 dc = $&bias
op
let ocm_worst = 0
let sat_fail = 0
let sat_margin = 1
foreach phase 1 2
  let ocm = 1e3*abs(0.5*(v(outp_{$phase}vd) + v(outn_{$phase}vd)) - v(vcm_{$phase}vd))
  if ocm gt ocm_worst
    let ocm_worst = ocm
  end
  foreach device 1.msky130_fd_pr__nfet_01v8_lvt 2.msky130_fd_pr__nfet_01v8_lvt 3.msky130_fd_pr__nfet_01v8 4.msky130_fd_pr__pfet_01v8 5.msky130_fd_pr__pfet_01v8 6.msky130_fd_pr__pfet_01v8_lvt 7.msky130_fd_pr__pfet_01v8_lvt 8.msky130_fd_pr__nfet_01v8 9.msky130_fd_pr__nfet_01v8 10.msky130_fd_pr__nfet_01v8 11.msky130_fd_pr__nfet_01v8 12.msky130_fd_pr__nfet_01v8 13.msky130_fd_pr__nfet_01v8
    let headroom = @m.xr{$phase}_{$device}[vds] - @m.xr{$phase}_{$device}[vdsat]
    if headroom lt 0
      let sat_fail = sat_fail + 1
      echo "out of saturation in phi$phase: xm$device"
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

sieve_ota and sieve_bias in the integrator, loop gain in phi1 and phi2

.include $ROOT/cells/sieve_bias.spice
.include $ROOT/cells/sieve_ota.spice

.subckt mim6 a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC6 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

.subckt mim5 a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC3 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC5 a b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

vdd vdda 0 {vdd}

* phi1 copy: refresh capacitors on the outputs, only Cf on the summing nodes
vsupo1 vdda vddo1 0
vsupb1 vdda vddb1 0
ib1 vdda ibias1 dc 5u
rib1 ibias1 0 10meg
xbias1 vddb1 0 ibias1 vbn1 vcn1 vbp1 vcp1 vbcm1 sieve_bias
vcm1 vcmsrc1 0 0.85
rcm1 vcmsrc1 vcm1 100
vclk1a p1src1 0 {vdd}
vclk1b p1bsrc1 0 0
vclk1c p2src1 0 0
vclk1d p2bsrc1 0 {vdd}
rclk1a p1src1 p1_1 100
rclk1b p1bsrc1 p1b_1 100
rclk1c p2src1 p2_1 100
rclk1d p2bsrc1 p2b_1 100
xota1 vddo1 0 gp1 gn1 outp1 outn1 cms1 cmg1 vcm1 vbn1 vcn1 vbp1 vcp1 p1_1 p1b_1 p2_1 p2b_1 vbcm1 sieve_ota
xcfp1 outp1 sn1 mim6
xcfn1 outn1 sp1 mim6
* comparator input and estimated wire load
cldp1 outp1 0 35f
cldn1 outn1 0 35f
* estimated wire load of the summing nodes
cwsp1 sp1 0 10f
cwsn1 sn1 0 10f
lfp1 outp1 lxp1 1e9
vswp1 lxp1 sn1 0
lfn1 outn1 lxn1 1e9
vswn1 lxn1 sp1 0
bcm1 cmdc1 0 v = v(vbcm1) + 0.5*(v(outp1)+v(outn1)) - v(vcm1)
lcm1 cmdc1 cms1 1e9
vdp1 gp1 sp1 dc 0 ac 0
vdn1 gn1 sn1 dc 0 ac 0
idp1 0 gp1 dc 0 ac 0
idn1 0 gn1 dc 0 ac 0
vcmprobe1 cmg1 cms1 dc 0 ac 0
icmprobe1 0 cmg1 dc 0 ac 0

* phi2 copy: Cs and Cdac on the summing nodes through their switches
vsupo2 vdda vddo2 0
vsupb2 vdda vddb2 0
ib2 vdda ibias2 dc 5u
rib2 ibias2 0 10meg
xbias2 vddb2 0 ibias2 vbn2 vcn2 vbp2 vcp2 vbcm2 sieve_bias
vcm2 vcmsrc2 0 0.85
rcm2 vcmsrc2 vcm2 100
vclk2a p1src2 0 0
vclk2b p1bsrc2 0 {vdd}
vclk2c p2src2 0 {vdd}
vclk2d p2bsrc2 0 0
rclk2a p1src2 p1_2 100
rclk2b p1bsrc2 p1b_2 100
rclk2c p2src2 p2_2 100
rclk2d p2bsrc2 p2b_2 100
xota2 vddo2 0 gp2 gn2 outp2 outn2 cms2 cmg2 vcm2 vbn2 vcn2 vbp2 vcp2 p1_2 p1b_2 p2_2 p2b_2 vbcm2 sieve_ota
xcfp2 outp2 sn2 mim6
xcfn2 outn2 sp2 mim6
xcsp2 sp2 swp2 mim5
xcsn2 sn2 swn2 mim5
* switch resistance of the Cs and Cdac plates
rswp2 swp2 vcmsrc2 1k
rswn2 swn2 vcmsrc2 1k
* comparator input and estimated wire load
cldp2 outp2 0 35f
cldn2 outn2 0 35f
* estimated wire load of the summing nodes
cwsp2 sp2 0 10f
cwsn2 sn2 0 10f
lfp2 outp2 lxp2 1e9
vswp2 lxp2 sn2 0
lfn2 outn2 lxn2 1e9
vswn2 lxn2 sp2 0
bcm2 cmdc2 0 v = v(vbcm2) + 0.5*(v(outp2)+v(outn2)) - v(vcm2)
lcm2 cmdc2 cms2 1e9
vdp2 gp2 sp2 dc 0 ac 0
vdn2 gn2 sn2 dc 0 ac 0
idp2 0 gp2 dc 0 ac 0
idn2 0 gn2 dc 0 ac 0
vcmprobe2 cmg2 cms2 dc 0 ac 0
icmprobe2 0 cmg2 dc 0 ac 0

* bias start-up from a 5 us supply ramp, gate loads estimated
vramp vddr 0 pwl(0 0 5u {vdd})
ibr vddr ibiasr dc 5u
ribr ibiasr 0 10meg
xbiasr vddr 0 ibiasr vbnr vcnr vbpr vcpr vbcmr sieve_bias
cgbn vbnr 0 150f
cgcn vcnr 0 40f
cgbp vbpr 0 200f
cgcp vcpr 0 60f
cgbc vbcmr 0 20f

.control
set num_threads=1
save v(outp1) v(outn1) v(sp1) v(sn1) v(gp1) v(gn1) v(cms1) v(cmg1) v(vcm1)
save v(outp2) v(outn2) v(sp2) v(sn2) v(gp2) v(gn2) v(cms2) v(cmg2) v(vcm2)
save v(vbn1) v(vcn1) v(vbp1) v(vcp1) v(vbcm1) v(vbnr) v(vcnr) v(vbpr) v(vcpr) v(vbcmr)
save i(vsupo1) i(vsupo2) i(vsupb1) i(vdp1) i(vdn1) i(vdp2) i(vdn2) i(vcmprobe1) i(vcmprobe2)

op
let vocm1 = 0.5*(v(outp1)+v(outn1)) - v(vcm1)
let vocm2 = 0.5*(v(outp2)+v(outn2)) - v(vcm2)
let vocm_err = 1000*max(abs(vocm1), abs(vocm2))
let iota = 1e6*max(i(vsupo1), i(vsupo2))
let ibn = 1e6*i(vsupb1)
let ib_fed = 1e6*i(vsupb1) + 5
let bias_op = vector(5)
let bias_op[0] = v(vbn1)
let bias_op[1] = v(vcn1)
let bias_op[2] = v(vbp1)
let bias_op[3] = v(vcp1)
let bias_op[4] = v(vbcm1)
set plot_op = $curplot
echo "vocm_err_mv = $&vocm_err"
echo "iota_ua = $&iota"
echo "ibias_ua = $&ibn"
echo "ibias_total_ua = $&ib_fed"

* saturation of the amplifier devices
set devices = ( xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3a.msky130_fd_pr__nfet_01v8 xm3b.msky130_fd_pr__nfet_01v8 xm3c.msky130_fd_pr__nfet_01v8 xm4a.msky130_fd_pr__pfet_01v8 xm4b.msky130_fd_pr__pfet_01v8 xm4c.msky130_fd_pr__pfet_01v8 xm4d.msky130_fd_pr__pfet_01v8 xm4e.msky130_fd_pr__pfet_01v8 xm4f.msky130_fd_pr__pfet_01v8 xm4g.msky130_fd_pr__pfet_01v8 xm5a.msky130_fd_pr__pfet_01v8 xm5b.msky130_fd_pr__pfet_01v8 xm5c.msky130_fd_pr__pfet_01v8 xm5d.msky130_fd_pr__pfet_01v8 xm5e.msky130_fd_pr__pfet_01v8 xm5f.msky130_fd_pr__pfet_01v8 xm5g.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__nfet_01v8 xm12.msky130_fd_pr__nfet_01v8 xm13.msky130_fd_pr__nfet_01v8 )
let sat_fail = 0
let sat_margin = 1
foreach copy xota1 xota2
  foreach dev $devices
    let headroom = @m.{$copy}.{$dev}[vds] - @m.{$copy}.{$dev}[vdsat]
    if headroom < 0
      let sat_fail = sat_fail + 1
      echo "out of saturation: $copy $dev"
    end
    if headroom < sat_margin
      let sat_margin = headroom
    end
  end
end
let sat_margin_mv = 1000*sat_margin
echo "sat_fail = $&sat_fail"
echo "sat_margin_mv = $&sat_margin_mv"

* the same with the outputs at vcm +-0.25 V
alter vswp1 dc = 0.25
alter vswn1 dc = -0.25
alter vswp2 dc = 0.25
alter vswn2 dc = -0.25
op
let swing1 = v(outp1) - v(outn1)
let swing2 = v(outp2) - v(outn2)
let swing_v = min(swing1, swing2)
echo "swing_diff_v = $&swing_v"
let sat_fail_swing = 0
let sat_margin_swing = 1
foreach copy xota1 xota2
  foreach dev $devices
    let headroom = @m.{$copy}.{$dev}[vds] - @m.{$copy}.{$dev}[vdsat]
    if headroom < 0
      let sat_fail_swing = sat_fail_swing + 1
      echo "out of saturation at full swing: $copy $dev"
    end
    if headroom < sat_margin_swing
      let sat_margin_swing = headroom
    end
  end
end
let sat_margin_swing_mv = 1000*sat_margin_swing
echo "sat_fail_swing = $&sat_fail_swing"
echo "sat_margin_swing_mv = $&sat_margin_swing_mv"
alter vswp1 dc = 0
alter vswn1 dc = 0
alter vswp2 dc = 0
alter vswn2 dc = 0

* differential, voltage injection
alter vdp1 acmag = 0.5
alter vdn1 acmag = 0.5
alter vdn1 acphase = 180
alter vdp2 acmag = 0.5
alter vdn2 acmag = 0.5
alter vdn2 acphase = 180
ac dec 20 100 10g
let tv_dm1 = -(v(sp1) - v(sn1))/(v(gp1) - v(gn1))
let tv_dm2 = -(v(sp2) - v(sn2))/(v(gp2) - v(gn2))
let ota_dm1 = (v(outp1) - v(outn1))/(v(gp1) - v(gn1))
let ota_dm2 = (v(outp2) - v(outn2))/(v(gp2) - v(gn2))
set plot_dmv = $curplot
alter vdp1 acmag = 0
alter vdn1 acmag = 0
alter vdp2 acmag = 0
alter vdn2 acmag = 0

* differential, current injection
alter idp1 acmag = 0.5
alter idn1 acmag = 0.5
alter idn1 acphase = 180
alter idp2 acmag = 0.5
alter idn2 acmag = 0.5
alter idn2 acphase = 180
ac dec 20 100 10g
let ix_dm1 = i(vdp1) - i(vdn1)
let ix_dm2 = i(vdp2) - i(vdn2)
set plot_dmi = $curplot
alter idp1 acmag = 0
alter idn1 acmag = 0
alter idp2 acmag = 0
alter idn2 acmag = 0

* common mode, voltage injection
alter vcmprobe1 acmag = 1
alter vcmprobe2 acmag = 1
ac dec 20 100 10g
let tv_cm1 = -v(cms1)/v(cmg1)
let tv_cm2 = -v(cms2)/v(cmg2)
set plot_cmv = $curplot
alter vcmprobe1 acmag = 0
alter vcmprobe2 acmag = 0

* common mode, current injection
alter icmprobe1 acmag = 1
alter icmprobe2 acmag = 1
ac dec 20 100 10g
let ix_cm1 = i(vcmprobe1)
let ix_cm2 = i(vcmprobe2)

* loop gain by double injection
* Voltage injection alone reads the phi1 margin about 10 degrees high, because the
* summing node is driven through Cf and its impedance is not small against the gate.
let tvd1 = {$plot_dmv}.tv_dm1
let tvd2 = {$plot_dmv}.tv_dm2
let ad1 = {$plot_dmv}.ota_dm1
let ad2 = {$plot_dmv}.ota_dm2
let ixd1 = {$plot_dmi}.ix_dm1
let ixd2 = {$plot_dmi}.ix_dm2
let tvc1 = {$plot_cmv}.tv_cm1
let tvc2 = {$plot_cmv}.tv_cm2
let tid1 = ixd1/(1 - ixd1)
let tid2 = ixd2/(1 - ixd2)
let tic1 = ix_cm1/(1 - ix_cm1)
let tic2 = ix_cm2/(1 - ix_cm2)
let td1 = (tvd1*tid1 - 1)/(tvd1 + tid1 + 2)
let td2 = (tvd2*tid2 - 1)/(tvd2 + tid2 + 2)
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)

let tdmag1 = db(td1)
let tdmag2 = db(td2)
let tcmag1 = db(tc1)
let tcmag2 = db(tc2)
let tvmag1 = db(tvd1)
let tvmag2 = db(tvd2)
let tdph1 = 180/pi*cph(td1)
let tdph2 = 180/pi*cph(td2)
let tcph1 = 180/pi*cph(tc1)
let tcph2 = 180/pi*cph(tc2)
let tvph1 = 180/pi*cph(tvd1)
let tvph2 = 180/pi*cph(tvd2)
let admag1 = db(ad1)
let admag2 = db(ad2)

meas ac gain_phi1 find admag1 at=100
meas ac gain_phi2 find admag2 at=100
meas ac fc_d1 when tdmag1=0 fall=1
meas ac fc_d2 when tdmag2=0 fall=1
meas ac ph_d1 find tdph1 at=fc_d1
meas ac ph_d2 find tdph2 at=fc_d2
meas ac fc_c1 when tcmag1=0 fall=1
meas ac fc_c2 when tcmag2=0 fall=1
meas ac ph_c1 find tcph1 at=fc_c1
meas ac ph_c2 find tcph2 at=fc_c2
meas ac fc_v1 when tvmag1=0 fall=1
meas ac fc_v2 when tvmag2=0 fall=1
meas ac ph_v1 find tvph1 at=fc_v1
meas ac ph_v2 find tvph2 at=fc_v2

let pmd1 = 180 + ph_d1
let pmd2 = 180 + ph_d2
let pmc1 = 180 + ph_c1
let pmc2 = 180 + ph_c2
let pmv1 = 180 + ph_v1
let pmv2 = 180 + ph_v2
let fcd1 = fc_d1/1e6
let fcd2 = fc_d2/1e6
let fcc1 = fc_c1/1e6
let fcc2 = fc_c2/1e6
echo "dc_gain_db_phi1 = $&gain_phi1"
echo "dc_gain_db_phi2 = $&gain_phi2"
echo "pm_diff_deg_phi1 = $&pmd1"
echo "pm_diff_deg_phi2 = $&pmd2"
echo "pm_diff_vinj_deg_phi1 = $&pmv1"
echo "pm_diff_vinj_deg_phi2 = $&pmv2"
echo "pm_cm_deg_phi1 = $&pmc1"
echo "pm_cm_deg_phi2 = $&pmc2"
echo "crossover_mhz_phi1 = $&fcd1"
echo "crossover_mhz_phi2 = $&fcd2"
echo "cm_crossover_mhz_phi1 = $&fcc1"
echo "cm_crossover_mhz_phi2 = $&fcc2"
let dc_gain_db = min(gain_phi1, gain_phi2)
let pm_diff_deg = min(pmd1, pmd2)
let pm_cm_deg = min(pmc1, pmc2)
let crossover_mhz = min(fcd1, fcd2)
echo "dc_gain_db = $&dc_gain_db"
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "crossover_mhz = $&crossover_mhz"

* bias start-up
tran 10n 20u
meas tran vbn_end find v(vbnr) at=20u
meas tran vcn_end find v(vcnr) at=20u
meas tran vbp_end find v(vbpr) at=20u
meas tran vcp_end find v(vcpr) at=20u
meas tran vbcm_end find v(vbcmr) at=20u
let bias_end = vector(5)
let bias_end[0] = vbn_end
let bias_end[1] = vcn_end
let bias_end[2] = vbp_end
let bias_end[3] = vcp_end
let bias_end[4] = vbcm_end
let bias_start = {$plot_op}.bias_op
let ramp_err = 1000*vecmax(abs(bias_end - bias_start))
echo "bias_ramp_err_mv = $&ramp_err"
let vbn_target = 0.99*vbn_end
let vcp_target = 0.99*vcp_end
meas tran vbn_up when v(vbnr)=$&vbn_target rise=1
meas tran vcp_up when v(vcpr)=$&vcp_target rise=1
let bias_up = 1e6*max(vbn_up, vcp_up)
echo "bias_up_us = $&bias_up"
.endc
.end

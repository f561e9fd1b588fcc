* Core held in phi1 and in phi2 with its environment, probes at the pin pairs, and the replicas
* of its amplifier devices. The deck runs it with loop_operating_point.spice and measure_loop.spice.
.include $ROOT/benches/include/cells.spice

* With every block extracted the dual bench's sixteen held copies found no operating point on
* the default sparse solver (gmin and source stepping failed at ff_cold, and at tt with 1e12 ohm
* from every node), so the loop benches solve with KLU as the long decks do.
.option klu

* Summing nodes and the CMFB sense node see only capacitors, so each gets a bench-only DC path
* that is open at every analysis frequency: 1e9 H from each output to its summing node, and a
* source that holds CMS where the refresh capacitors leave it in steady state.
.subckt held_paths VDDA VCM VBCM INP INN OUTP OUTN SP SN CMS
xcomparator VDDA 0 OUTP OUTN 0 DOUT DBOUT sieve_comparator
cdout DOUT 0 20f
cdbout DBOUT 0 20f
rinp VCM INP 1k
rinn VCM INN 1k

* steady-state paths
lholdp OUTP SN 1e9
lholdn OUTN SP 1e9
bhold CMSHOLD 0 v = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
lholdc CMSHOLD CMS 1e9
.ends held_paths

* Loop gain is taken by double injection. Voltage injection alone reads the phi1 margin about
* 10 degrees high, because the summing node is driven through Cf and is not a low impedance.
.subckt held_env VDDA INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM OUTP OUTN SP SN GP GN CMS CMG
+ vdiff=0 idiff=0 vcommon=0 icommon=0
xbias VDDA 0 IBIAS VBN VCN VBP VCP VBCM sieve_bias
ibias BIASRAIL IBIAS 5u
vbiasrail BIASRAIL 0 {vdd}
rbias IBIAS 0 10meg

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

xpaths VDDA VCM VBCM INP INN OUTP OUTN SP SN CMS held_paths
.ends held_env

vdda vdda 0 {vdd}
vhigh high 0 {vdd}

* Eight copies, each core at the top level so that its inner nets can be probed once it is
* extracted. Copy 1.. is held in phi1 (references off), copy 2.. in phi2 with D high (VREFP on
* the SN side); the chopper is straight in both.
xcore_1vd vdda 0 inp_1vd inn_1vd vcm_1vd vrefp_1vd vrefn_1vd vbn_1vd vcn_1vd vbp_1vd vcp_1vd vbcm_1vd
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high outp_1vd outn_1vd sp_1vd sn_1vd gp_1vd gn_1vd cms_1vd cmg_1vd sieve_core
x1vd vdda inp_1vd inn_1vd vcm_1vd vrefp_1vd vrefn_1vd vbn_1vd vcn_1vd vbp_1vd vcp_1vd vbcm_1vd outp_1vd outn_1vd sp_1vd sn_1vd gp_1vd gn_1vd cms_1vd cmg_1vd held_env vdiff=1
xcore_1id vdda 0 inp_1id inn_1id vcm_1id vrefp_1id vrefn_1id vbn_1id vcn_1id vbp_1id vcp_1id vbcm_1id
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high outp_1id outn_1id sp_1id sn_1id gp_1id gn_1id cms_1id cmg_1id sieve_core
x1id vdda inp_1id inn_1id vcm_1id vrefp_1id vrefn_1id vbn_1id vcn_1id vbp_1id vcp_1id vbcm_1id outp_1id outn_1id sp_1id sn_1id gp_1id gn_1id cms_1id cmg_1id held_env idiff=1
xcore_1vc vdda 0 inp_1vc inn_1vc vcm_1vc vrefp_1vc vrefn_1vc vbn_1vc vcn_1vc vbp_1vc vcp_1vc vbcm_1vc
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high outp_1vc outn_1vc sp_1vc sn_1vc gp_1vc gn_1vc cms_1vc cmg_1vc sieve_core
x1vc vdda inp_1vc inn_1vc vcm_1vc vrefp_1vc vrefn_1vc vbn_1vc vcn_1vc vbp_1vc vcp_1vc vbcm_1vc outp_1vc outn_1vc sp_1vc sn_1vc gp_1vc gn_1vc cms_1vc cmg_1vc held_env vcommon=1
xcore_1ic vdda 0 inp_1ic inn_1ic vcm_1ic vrefp_1ic vrefn_1ic vbn_1ic vcn_1ic vbp_1ic vcp_1ic vbcm_1ic
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high outp_1ic outn_1ic sp_1ic sn_1ic gp_1ic gn_1ic cms_1ic cmg_1ic sieve_core
x1ic vdda inp_1ic inn_1ic vcm_1ic vrefp_1ic vrefn_1ic vbn_1ic vcn_1ic vbp_1ic vcp_1ic vbcm_1ic outp_1ic outn_1ic sp_1ic sn_1ic gp_1ic gn_1ic cms_1ic cmg_1ic held_env icommon=1

xcore_2vd vdda 0 inp_2vd inn_2vd vcm_2vd vrefp_2vd vrefn_2vd vbn_2vd vcn_2vd vbp_2vd vcp_2vd vbcm_2vd
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high outp_2vd outn_2vd sp_2vd sn_2vd gp_2vd gn_2vd cms_2vd cmg_2vd sieve_core
x2vd vdda inp_2vd inn_2vd vcm_2vd vrefp_2vd vrefn_2vd vbn_2vd vcn_2vd vbp_2vd vcp_2vd vbcm_2vd outp_2vd outn_2vd sp_2vd sn_2vd gp_2vd gn_2vd cms_2vd cmg_2vd held_env vdiff=1
xcore_2id vdda 0 inp_2id inn_2id vcm_2id vrefp_2id vrefn_2id vbn_2id vcn_2id vbp_2id vcp_2id vbcm_2id
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high outp_2id outn_2id sp_2id sn_2id gp_2id gn_2id cms_2id cmg_2id sieve_core
x2id vdda inp_2id inn_2id vcm_2id vrefp_2id vrefn_2id vbn_2id vcn_2id vbp_2id vcp_2id vbcm_2id outp_2id outn_2id sp_2id sn_2id gp_2id gn_2id cms_2id cmg_2id held_env idiff=1
xcore_2vc vdda 0 inp_2vc inn_2vc vcm_2vc vrefp_2vc vrefn_2vc vbn_2vc vcn_2vc vbp_2vc vcp_2vc vbcm_2vc
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high outp_2vc outn_2vc sp_2vc sn_2vc gp_2vc gn_2vc cms_2vc cmg_2vc sieve_core
x2vc vdda inp_2vc inn_2vc vcm_2vc vrefp_2vc vrefn_2vc vbn_2vc vcn_2vc vbp_2vc vcp_2vc vbcm_2vc outp_2vc outn_2vc sp_2vc sn_2vc gp_2vc gn_2vc cms_2vc cmg_2vc held_env vcommon=1
xcore_2ic vdda 0 inp_2ic inn_2ic vcm_2ic vrefp_2ic vrefn_2ic vbn_2ic vcn_2ic vbp_2ic vcp_2ic vbcm_2ic
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high outp_2ic outn_2ic sp_2ic sn_2ic gp_2ic gn_2ic cms_2ic cmg_2ic sieve_core
x2ic vdda inp_2ic inn_2ic vcm_2ic vrefp_2ic vrefn_2ic vbn_2ic vcn_2ic vbp_2ic vcp_2ic vbcm_2ic outp_2ic outn_2ic sp_2ic sn_2ic gp_2ic gn_2ic cms_2ic cmg_2ic held_env icommon=1

* replicas of the amplifier devices, sized as in sieve_ota, which the deck biases at the node
* voltages of their twins in the copies 1vd (phi1) and 2vd (phi2)
xr1_1 rd1_1 rg1_1 rs1_1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_2 rd1_2 rg1_2 rs1_2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_3 rd1_3 rg1_3 rs1_3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_4 rd1_4 rg1_4 rs1_4 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_5 rd1_5 rg1_5 rs1_5 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_6 rd1_6 rg1_6 rs1_6 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_7 rd1_7 rg1_7 rs1_7 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1_8 rd1_8 rg1_8 rs1_8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_9 rd1_9 rg1_9 rs1_9 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_10 rd1_10 rg1_10 rs1_10 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_11 rd1_11 rg1_11 rs1_11 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_12 rd1_12 rg1_12 rs1_12 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1_13 rd1_13 rg1_13 rs1_13 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrd1_1 rd1_1 0 0
vrg1_1 rg1_1 0 0
vrs1_1 rs1_1 0 0
vrd1_2 rd1_2 0 0
vrg1_2 rg1_2 0 0
vrs1_2 rs1_2 0 0
vrd1_3 rd1_3 0 0
vrg1_3 rg1_3 0 0
vrs1_3 rs1_3 0 0
vrd1_4 rd1_4 0 0
vrg1_4 rg1_4 0 0
vrs1_4 rs1_4 0 0
vrd1_5 rd1_5 0 0
vrg1_5 rg1_5 0 0
vrs1_5 rs1_5 0 0
vrd1_6 rd1_6 0 0
vrg1_6 rg1_6 0 0
vrs1_6 rs1_6 0 0
vrd1_7 rd1_7 0 0
vrg1_7 rg1_7 0 0
vrs1_7 rs1_7 0 0
vrd1_8 rd1_8 0 0
vrg1_8 rg1_8 0 0
vrs1_8 rs1_8 0 0
vrd1_9 rd1_9 0 0
vrg1_9 rg1_9 0 0
vrs1_9 rs1_9 0 0
vrd1_10 rd1_10 0 0
vrg1_10 rg1_10 0 0
vrs1_10 rs1_10 0 0
vrd1_11 rd1_11 0 0
vrg1_11 rg1_11 0 0
vrs1_11 rs1_11 0 0
vrd1_12 rd1_12 0 0
vrg1_12 rg1_12 0 0
vrs1_12 rs1_12 0 0
vrd1_13 rd1_13 0 0
vrg1_13 rg1_13 0 0
vrs1_13 rs1_13 0 0

xr2_1 rd2_1 rg2_1 rs2_1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_2 rd2_2 rg2_2 rs2_2 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_3 rd2_3 rg2_3 rs2_3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_4 rd2_4 rg2_4 rs2_4 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_5 rd2_5 rg2_5 rs2_5 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_6 rd2_6 rg2_6 rs2_6 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_7 rd2_7 rg2_7 rs2_7 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2_8 rd2_8 rg2_8 rs2_8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_9 rd2_9 rg2_9 rs2_9 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_10 rd2_10 rg2_10 rs2_10 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_11 rd2_11 rg2_11 rs2_11 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_12 rd2_12 rg2_12 rs2_12 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2_13 rd2_13 rg2_13 rs2_13 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrd2_1 rd2_1 0 0
vrg2_1 rg2_1 0 0
vrs2_1 rs2_1 0 0
vrd2_2 rd2_2 0 0
vrg2_2 rg2_2 0 0
vrs2_2 rs2_2 0 0
vrd2_3 rd2_3 0 0
vrg2_3 rg2_3 0 0
vrs2_3 rs2_3 0 0
vrd2_4 rd2_4 0 0
vrg2_4 rg2_4 0 0
vrs2_4 rs2_4 0 0
vrd2_5 rd2_5 0 0
vrg2_5 rg2_5 0 0
vrs2_5 rs2_5 0 0
vrd2_6 rd2_6 0 0
vrg2_6 rg2_6 0 0
vrs2_6 rs2_6 0 0
vrd2_7 rd2_7 0 0
vrg2_7 rg2_7 0 0
vrs2_7 rs2_7 0 0
vrd2_8 rd2_8 0 0
vrg2_8 rg2_8 0 0
vrs2_8 rs2_8 0 0
vrd2_9 rd2_9 0 0
vrg2_9 rg2_9 0 0
vrs2_9 rs2_9 0 0
vrd2_10 rd2_10 0 0
vrg2_10 rg2_10 0 0
vrs2_10 rs2_10 0 0
vrd2_11 rd2_11 0 0
vrg2_11 rg2_11 0 0
vrs2_11 rs2_11 0 0
vrd2_12 rd2_12 0 0
vrg2_12 rg2_12 0 0
vrs2_12 rs2_12 0 0
vrd2_13 rd2_13 0 0
vrg2_13 rg2_13 0 0
vrs2_13 rs2_13 0 0

loop measurement on ideal two-pole loops of known margin
.include params.spice

* one half: inverting chain from gate to output, the output tied to the summing node
.subckt half gate out c2=1p
g1 n1 0 gate 0 1m
r1 n1 0 1meg
c1 n1 0 15.9155p
g2 0 out n1 0 1m
r2 out 0 1k
c2 out 0 {c2}
cgate gate 0 2.5p
.ends half

.subckt held_env outp outn sp sn gp gn cms cmg c2=1p c2cm=1p vdiff=0 idiff=0 vcommon=0 icommon=0
xp gn outp half c2={c2}
xn gp outn half c2={c2}
vtie_p outp sn 0
vtie_n outn sp 0
xc cmg cms half c2={c2cm}
vdp gp sp dc 0 ac {vdiff/2}
vdn gn sn dc 0 ac {vdiff/2} 180
idp 0 gp dc 0 ac {idiff/2}
idn 0 gn dc 0 ac {idiff/2} 180
vcp cmg cms dc 0 ac {vcommon}
icp 0 cmg dc 0 ac {icommon}
.ends held_env

x1vd outp_1vd outn_1vd sp_1vd sn_1vd gp_1vd gn_1vd cms_1vd cmg_1vd held_env c2={phi1_c2} c2cm={phi1_c2cm} vdiff=1
x1id outp_1id outn_1id sp_1id sn_1id gp_1id gn_1id cms_1id cmg_1id held_env c2={phi1_c2} c2cm={phi1_c2cm} idiff=1
x1vc outp_1vc outn_1vc sp_1vc sn_1vc gp_1vc gn_1vc cms_1vc cmg_1vc held_env c2={phi1_c2} c2cm={phi1_c2cm} vcommon=1
x1ic outp_1ic outn_1ic sp_1ic sn_1ic gp_1ic gn_1ic cms_1ic cmg_1ic held_env c2={phi1_c2} c2cm={phi1_c2cm} icommon=1
x2vd outp_2vd outn_2vd sp_2vd sn_2vd gp_2vd gn_2vd cms_2vd cmg_2vd held_env c2={phi2_c2} c2cm={phi2_c2cm} vdiff=1
x2id outp_2id outn_2id sp_2id sn_2id gp_2id gn_2id cms_2id cmg_2id held_env c2={phi2_c2} c2cm={phi2_c2cm} idiff=1
x2vc outp_2vc outn_2vc sp_2vc sn_2vc gp_2vc gn_2vc cms_2vc cmg_2vc held_env c2={phi2_c2} c2cm={phi2_c2cm} vcommon=1
x2ic outp_2ic outn_2ic sp_2ic sn_2ic gp_2ic gn_2ic cms_2ic cmg_2ic held_env c2={phi2_c2} c2cm={phi2_c2cm} icommon=1

.control
.include MEASURE
.endc
.end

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

.subckt held_core c2=1p c2cm=1p vdiff=0 idiff=0 vcommon=0 icommon=0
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
.ends held_core

.subckt phi1_core vdiff=0 idiff=0 vcommon=0 icommon=0
xheld held_core c2={phi1_c2} c2cm={phi1_c2cm} vdiff={vdiff} idiff={idiff} vcommon={vcommon}
+ icommon={icommon}
.ends phi1_core

.subckt phi2_core vdiff=0 idiff=0 vcommon=0 icommon=0
xheld held_core c2={phi2_c2} c2cm={phi2_c2cm} vdiff={vdiff} idiff={idiff} vcommon={vcommon}
+ icommon={icommon}
.ends phi2_core

x1vd phi1_core vdiff=1
x1id phi1_core idiff=1
x1vc phi1_core vcommon=1
x1ic phi1_core icommon=1
x2vd phi2_core vdiff=1
x2id phi2_core idiff=1
x2vc phi2_core vcommon=1
x2ic phi2_core icommon=1

.control
.include MEASURE
.endc
.end

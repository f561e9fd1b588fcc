* core held in phi2 with D high (VREFP on the SN side) and the chopper straight, inputs at VCM
* through 1 kohm, references through their sources, and the comparator as load
.subckt held_phi2 VDDA OUTP OUTN SP SN GP GN
xbias VDDA 0 IBIAS VBN VCN VBP VCP VBCM sieve_bias
vbiasrail BIASRAIL 0 {vdd}
ibias BIASRAIL IBIAS 5u
rbias IBIAS 0 10meg

xcore VDDA 0 INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ 0 VDDA 0 VDDA VDDA 0 VDDA 0 VDDA 0 VDDA 0 0 VDDA OUTP OUTN SP SN GP GN CMS CMS sieve_core
xcomparator VDDA 0 OUTP OUTN 0 DOUT DBOUT sieve_comparator
cdout DOUT 0 20f
cdbout DBOUT 0 20f

* inputs and references
rinp VCM INP 1k
rinn VCM INN 1k
vcm VCMSOURCE 0 0.85
rcm VCMSOURCE VCM 50
ccm VCM 0 100p
vrefp REFPSOURCE 0 1.25
rrefp REFPSOURCE VREFP 50
crefp VREFP 0 100p
vrefn REFNSOURCE 0 0.45
rrefn REFNSOURCE VREFN 50
crefn VREFN 0 100p

* The summing nodes and CMS see only capacitors, so they get the loop-gain bench's DC paths.
* Against Cf the 1e9 H resonate at 6.5 Hz and are open above about 100 Hz.
lholdp OUTP SN 1e9
lholdn OUTN SP 1e9
bhold CMSHOLD 0 v = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
lholdc CMSHOLD CMS 1e9
.ends held_phi2

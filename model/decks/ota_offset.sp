ota offset: summing-node offset of the core held in phi1 with DC feedback around Cf
* The command places the corner header and the cells here.

vdda vdda 0 {vdd}
vbiasrail biasrail 0 {vdd}
ibias biasrail ibias 5u
rbias ibias 0 10meg
xbias vdda 0 ibias vbn vcn vbp vcp vbcm sieve_bias

* phi1 held, references off, chopper straight
xcore vdda 0 inp inn vcm vrefp vrefn vbn vcn vbp vcp vbcm
+ vdda 0 vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda outp outn sp sn sp sn cms cms sieve_core
xcomparator vdda 0 outp outn 0 dout dbout sieve_comparator
rinp vcm inp 1k
rinn vcm inn 1k
vcm vcmsource 0 0.85
rcm vcmsource vcm 50
vrefp vrefp 0 1.25
vrefn vrefn 0 0.45

* the steady state of the switched-capacitor network, as in the loop-gain bench
lholdp outp sn 1e9
lholdn outn sp 1e9
bhold cmshold 0 v = v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcm)
lholdc cmshold cms 1e9

* a starting guess at the held state, without which some mismatch samples of the extracted core
* find no operating point
.nodeset v(outp)=0.85 v(outn)=0.85 v(sp)=0.85 v(sn)=0.85 v(cms)=0.6

.control
set num_threads=1
op
let offset = 1e3*(v(sn) - v(sp))
echo "ota_offset_mv = $&offset"
.endc
.end

gain and feedback measurement on a one-pole amplifier and a capacitive divider
.include params.spice

* open copy: the output follows the gate difference through a gain and a pole
vgp gp_open 0 dc 0 ac 0.5
vgn gn_open 0 dc 0 ac 0.5 180
egain raw 0 gp_open gn_open {gain}
rpole raw pole 1k
cpole pole 0 {1/(2*3.14159265358979*1k*fpole)}
eoutp outp_open 0 pole 0 0.5
eoutn outn_open 0 pole 0 -0.5

* forced copy: each summing node sits between cf to its output and cp to ground
voutp outp_forced 0 dc 0 ac 0.5
voutn outn_forced 0 dc 0 ac 0.5 180
cfp outp_forced sn_forced {cf}
cpn sn_forced 0 {cp}
rdcn sn_forced 0 1e15
cfn outn_forced sp_forced {cf}
cpp sp_forced 0 {cp}
rdcp sp_forced 0 1e15

.control
ac dec 10 10 10meg
.include MEASURE
echo "ota_gain = $&gain_flat"
echo "ota_gain_droop_pct = $&gain_droop_pct"
echo "feedback_phi2 = $&beta_mid"
.endc
.end

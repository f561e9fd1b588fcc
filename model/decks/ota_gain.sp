ota gain: loaded OTA gain and feedback factor of the core held in phi2
* The command places the corner header and the cells here.

* Copy "open" takes the gain from a voltage probe between the pin pairs. Copy "forced" has its
* outputs driven by ideal sources, so the OTA no longer closes the loop and the summing nodes
* follow the outputs through the capacitive divider alone, the OTA's input capacitance included.
.include $ROOT/model/decks/held_phi2.spice

vdda vdda 0 {vdd}

* open loop
xopen vdda outp_open outn_open sp_open sn_open gp_open gn_open held_phi2
vprobep gp_open sp_open dc 0 ac 0.5
vproben gn_open sn_open dc 0 ac 0.5 180

* forced outputs
xforced vdda outp_forced outn_forced sp_forced sn_forced sp_forced sn_forced held_phi2
vforcep outp_forced 0 dc 0.85 ac 0.5
vforcen outn_forced 0 dc 0.85 ac 0.5 180

.control
set num_threads=1
save outp_open outn_open gp_open gn_open outp_forced outn_forced sp_forced sn_forced
ac dec 10 10 10meg

* Cf dominates the DC paths from 100 Hz, and the OTA's own pole lies near 20 kHz at tt.
.include $ROOT/model/decks/measure_gain.spice
echo "ota_gain = $&gain_flat"
echo "ota_gain_droop_pct = $&gain_droop_pct"
echo "feedback_phi2 = $&beta_mid"
.endc
.end

* OTA gain at 100 Hz and its fall to 200 Hz from the open copy (outp_open ... gn_open), and the
* feedback factor at 100 kHz from the forced copy (outp_forced ... sn_forced), after an ac sweep
let gain = mag((v(outp_open) - v(outn_open))/(v(gp_open) - v(gn_open)))
let beta = mag((v(sn_forced) - v(sp_forced))/(v(outp_forced) - v(outn_forced)))
let gain_flat = -1
let gain_double = -1
let beta_mid = -1
meas ac gain_flat find gain at=100
meas ac gain_double find gain at=200
meas ac beta_mid find beta at=100k
let gain_droop_pct = 100*(gain_flat - gain_double)/gain_flat

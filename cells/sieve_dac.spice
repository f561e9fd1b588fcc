* The reference switch drives are gated with delayed phi2 in the clock generator, so neither
* reference ever meets the phi1 reset gate on a bottom plate. D high puts VREFP on the SN side.
* Ron figures are from sizing/tables.py at ss_cold.

.subckt sieve_dac VDDA VSSA VREFP VREFN VCM DP2 DP2B DBP2 DBP2B P1 P1B P1D P1DB P2 P2B SP SN

* SN side references
* pfet_01v8_lvt 7.6 kohm um at 1.25 V: 1.9 kohm, nfet_01v8 1.8 kohm um at 0.45 V: 0.9 kohm
xrpx BX DP2B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnx BX DBP2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SP side references
xrpy BY DBP2B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrny BY DP2 VREFN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates reset to VCM in delayed phi1, 4/4 low-Vt gate 6.2 kohm at 0.85 V
xnbx BX P1D VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbx BX P1DB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnby BY P1D VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpby BY P1DB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback capacitors, 2 units a side
xcdx1 TX BX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdx2 TX BX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdy1 TY BY sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcdy2 TY BY sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* top plates to VCM in phi1, 6.2 kohm
xntx TX P1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptx TX P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnty TY P1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpty TY P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top plates to the summing nodes in phi2, 6.2 kohm
xnox TX P2 SN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpox TX P2B SN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnoy TY P2 SP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoy TY P2B SP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sieve_dac

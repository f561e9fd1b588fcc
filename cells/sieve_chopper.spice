* Every switch here sits near VCM, where regular-Vt devices at ss_cold give 0.93 (nfet) and
* 4.8 (pfet) Mohm um, so all are low-Vt gates. Ron figures are from sizing/tables.py at ss_cold.

.subckt sieve_chopper VDDA VSSA INP INN VCM CP CPB P1 P1B P1D P1DB P2 P2B P2D P2DB SP SN

* crossing gates, chop high keeps INP on the SN side
* 4/4 gate: 6.2 kohm at 0.85 V, 2.8 kohm at 1.09 V, 0.58 kohm at 0.61 V
xnpx INP CP AX VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppx INP CPB AX VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnny INN CP AY VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpny INN CPB AY VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpy INP CPB AY VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppy INP CP AY VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnnx INN CPB AX VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnx INN CP AX VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom-plate sampling in delayed phi1, 6.2 kohm at 0.85 V
xnsx AX P1D BX VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsx AX P1DB BX VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsy AY P1D BY VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsy AY P1DB BY VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plates to VCM in delayed phi2, 6.2 kohm
xncx BX P2D VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcx BX P2DB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncy BY P2D VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcy BY P2DB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitors, 3 units a side
* two 6.2 kohm gates and the 1 kohm source on 306 fF: 4.1 ns
xcsx1 TX BX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsx2 TX BX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsx3 TX BX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsy1 TY BY sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsy2 TY BY sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsy3 TY BY sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* top plates to VCM in phi1, which opens first, 6.2 kohm
xntx TX P1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptx TX P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnty TY P1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpty TY P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top plates to the summing nodes in phi2, 6.2 kohm
xnox TX P2 SN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpox TX P2B SN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnoy TY P2 SP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoy TY P2B SP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sieve_chopper

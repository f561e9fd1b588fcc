.subckt sieve_tone_buffer VDDA VSSA VBN ENT ENTB IN FB OUT

* bias gate, VBN passed when on and grounded when off
XSB VBN ENT VBI VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD VBI ENTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos reference, one 1 uA sink unit into a diode at 0.25 uA/um
XB1 PB VBI VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The cascode gate rides on the tail through a self-cascode pair, so the input pair keeps
* its drain headroom over the whole 0.65 V to 1.05 V input range. The stack's 0.5 uA
* returns through the tail sink.

* cascode gate stack, upper device at the cascodes' density, the long lower one sets
* 0.11 to 0.19 V across the input pair
XB3 CG PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 CG CG CX VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 CX CG TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, 3 uA at 1 uA/um
XT TAIL VBI VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, gm/id 22 at 0.16 uA/um (tt), vgs 0.55 at ss_cold leaves 0.11 V for the tail at 0.65 V
XM1A DA FB TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B DB IN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascodes, gm/gds 80 at 0.3 uA/um, so the mirror alone sets the first stage's gain
XM5A GD CG DA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5B N1 CG DB VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, gm/gds 145 at 0.3 uA/um (tt), mirror pole near 5 MHz
XM3A GD GD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B N1 GD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output device, gm/id 12 at 0.32 uA/um (tt), low-Vt for the mirror's drain headroom at ss_cold
XM2A OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2B OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output sink, 9.7 uA at its drain voltage (tt), well above the 2 uA the load returns at 0.65 V
XM6 OUT VBI VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller capacitor of 1.9 pF with a 75 kohm series resistor. The resistor puts a left-half-plane
* zero below the 10 pF output pole, which buys back its phase and speeds the kick recovery.
XRZ N1 NZ VSSA sky130_fd_pr__res_high_po_0p35 l=70
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* off state, mirrors and output gate pulled to the supply
XU1 PB ENT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 GD ENT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 N1 ENT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sieve_tone_buffer

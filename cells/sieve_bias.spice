.subckt sieve_bias VDDA VSSA IBIAS VBN VCN VBP VCP VBCM

* input diode, 1 uA/um
XM1 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos reference, wide swing, two 2 uA units as in the folding sources
XM2 VBP IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 VBP VCP PREF VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A PREF VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4B PREF VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The cascode gates come from self-cascode pairs. The upper device runs at the
* density of the cascode it copies and the long narrow lower one sets the drain
* headroom of the current source, which then follows its vdsat over the corners.

* pmos cascode gate, 0.19 to 0.25 V across the folding sources
XM5 VCP IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6A VCP VCP CPSRC VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B CPSRC VCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascode gate, 0.14 to 0.25 V across the sinks
XM7 CNSRC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 VCN VCP CNSRC VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9A VCN VCN CNDRN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9B CNDRN VCN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos reference, wide swing, one 4 uA sink unit
XM10A BNSRC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10B BNSRC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM11 VBN VCP BNSRC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 VBN VCN NREF VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 NREF VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBCM copies VBN on a branch of its own, so the cmfb switching stays off the tail bias
XM14A BCSRC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14B BCSRC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15 VBCM VCP BCSRC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 VBCM VCN CREF VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 CREF VBCM VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends

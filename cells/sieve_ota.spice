.subckt sieve_ota VDDA VSSA GP GN OUTP OUTN CMS CMG VCM VBN VCN VBP VCP P1 P1B P2 P2B VBCM

* input pair, gm/id 17.7 at 0.8 uA/um (tt), vgs 0.60 at ss_cold leaves 0.25 V for the tail
XM1 FOLDN GP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 FOLDP GN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, three sink units of 4 uA, vov 0.05 at 1 uA/um (tt)
XM3A TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources, seven 2 uA units a side, gm/gds 977 and vov 0.08 at 0.25 uA/um (tt)
XM4A FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4B FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4C FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4D FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4E FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4F FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4G FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5A FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5B FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5C FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5D FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5E FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5F FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5G FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascodes, gm/id 9.0 and gm/gds 78 at 1 uA/um (tt), ft 2.9e8 at ss_hot
XM6 OUTP VCP FOLDP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 OUTN VCP FOLDN VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascodes, gm/id 16.4 and gm/gds 140 at 2 uA/um (tt)
XM8 OUTP VCN SINKP VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 OUTN VCN SINKN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks, vov 0.05 at 1 uA/um (tt), half on VBN and half on the cmfb
XM10 SINKP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 SINKN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 SINKP CMG VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 SINKN CMG VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb sense capacitors
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cmfb refresh capacitors
XCRP REFTP REFBP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCRN REFTN REFBN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The refresh capacitors sit on the outputs in phi1, when the outputs are held, and
* load them there. That lowers the phi1 crossover, which sets the compensation.

* refresh in phi1, Ron 35 kOhm at 0.85 V (ss_cold) against 100 fF
XS1N OUTP P1 REFTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P OUTP P1B REFTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N OUTN P1 REFTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P OUTN P1B REFTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3N CMS P1 REFBP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P CMS P1B REFBP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS4N CMS P1 REFBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4P CMS P1B REFBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* recharge to VCM and VBCM in phi2
XS5N VCM P2 REFTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P VCM P2B REFTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS6N VCM P2 REFTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6P VCM P2B REFTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS7N VBCM P2 REFBP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7P VBCM P2B REFBP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS8N VBCM P2 REFBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8P VBCM P2B REFBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends

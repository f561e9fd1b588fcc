.subckt sieve_clockgen VDDA VSSA CLK CHOP D DB P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE CP CPB DP2 DP2B DBP2 DBP2B

* clock buffer
* table inverter, under 10 fF of gates: 0.13 ns at ss_cold
xclkn clkb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkp clkb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn clkbuf clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp clkbuf clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 nor, held off by the delayed phase 2
* table nor2 into about 15 fF: 0.2 ns at ss_cold
xnor1na ph1 clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1nb ph1 P2D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1pa nor1m clkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1pb ph1 P2D nor1m VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 nor, held off by the delayed phase 1
xnor2na ph2 clkbuf VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2nb ph2 P1D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2pa nor2m clkbuf VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2pb ph2 P1D nor2m VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap delay, phase 1
* The gap must stay above 2 ns at ff_cold, where a table inverter gives only 0.37 to 0.55 ns into 100 fF.
* The tables stop at L = 0.15, so this pair (L = 0.5, one mim unit a node) was simulated on its own:
* 2.5 ns at ff_cold and 7.2 to 8.3 ns at ss_cold.
xgap1an gap1a ph1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap1ap gap1a ph1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap1ac gap1a VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xgap1bn gap1b gap1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap1bp gap1b gap1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap1bc gap1b VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* non-overlap delay, phase 2
xgap2an gap2a ph2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap2ap gap2a ph2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap2ac gap2a VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xgap2bn gap2b gap2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap2bp gap2b gap2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgap2bc gap2b VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* phase 1 drivers
* twice the table inverter: inv 100 fF 0.74 to 0.93 ns at ss_cold, so about 0.6 ns into 150 fF
xp1bn P1B gap1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1bp P1B gap1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1n P1 P1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1p P1 P1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 drivers
* twice the table inverter into 100 fF: about 0.45 ns at ss_cold
xp2bn P2B gap2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2bp P2B gap2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2n P2 P2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2p P2 P2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom-plate delay, phase 1
* table inverter into 100 fF: 0.37 and 0.55 ns at ff_cold, so about 1 ns a pair
xlag1an lag1a P1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlag1ap lag1a P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlag1ac lag1a VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlag1bn lag1b lag1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlag1bp lag1b lag1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlag1bc lag1b VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bottom-plate delay, phase 2
xlag2an lag2a P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlag2ap lag2a P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlag2ac lag2a VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlag2bn lag2b lag2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlag2bp lag2b lag2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlag2bc lag2b VSSA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* delayed phase 1 drivers
* twice the table inverter into 100 fF plus the nor gate: about 0.45 ns at ss_cold
xp1dbn P1DB lag1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1dbp P1DB lag1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1dn P1D P1DB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1dp P1D P1DB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed phase 2 drivers
xp2dbn P2DB lag2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2dbp P2DB lag2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2dn P2D P2DB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2dp P2D P2DB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator strobe
* table inverter, inv 50 fF 0.49 ns at ss_cold
xstrn STROBE P1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrp STROBE P1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper latch, transparent while P2 is high
* The latch opens on P2, which rises a full gap after P1D falls, so a CHOP edge launched by
* the falling clock never reaches the chopper while the delayed phase 1 is still on.
* nand stacks at twice the table nfet width, so each nand matches the table inverter
xchinvn chopb CHOP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchinvp chopb CHOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetna setn CHOP setm VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetnb setm P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetpa setn CHOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetpb setn P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstna rstn chopb rstm VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstnb rstm P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstpa rstn chopb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstpb rstn P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqna q setn qm VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqnb qm qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqpa q setn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqpb q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbna qb rstn qbm VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbnb qbm q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbpa qb rstn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpb qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopper drivers
* twice the table inverter into 120 fF: about 0.5 ns at ss_cold
xcpn CP qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpp CP qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpbn CPB q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpbp CPB q VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac drivers, gated by the delayed phase 2
* nand matched to the table inverter, inv 50 fF 0.49 ns at ss_cold
xdp2na DP2B D dp2m VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2nb dp2m P2D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2pa DP2B D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2pb DP2B P2D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2n DP2 DP2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2p DP2 DP2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp2na DBP2B DB dbp2m VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdbp2nb dbp2m P2D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdbp2pa DBP2B DB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp2pb DBP2B P2D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp2n DBP2 DBP2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbp2p DBP2 DBP2B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sieve_clockgen

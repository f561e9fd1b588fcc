.subckt sieve_comparator VDDA VSSA INP INN STROBE D DB

* tail switch
* ron 724 ohm um at ss_cold, so 360 ohm under the pair
xtail tail STROBE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* gm/id 10, 11.9 uA/um at ss_cold with the sources pulled to ground
* l=0.5 for matching, w kept at 2 to hold the kickback charge to a few fC
xinp midp INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn midn INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pair
* gm/id 8, 51 uA/um at ss_cold, half the input width keeps the output nodes light
xlatnp latp latn midp VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatnn latn latp midn VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ron 4534 ohm um at ss_cold, same width as the nmos for a balanced trip point
xlatpp latp latn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatpn latn latp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* the pair drains are reset as well as the outputs, or the last decision leaves
* charge on them and the comparator shows hysteresis
* ron 4534 ohm um at ss_cold, 9 kohm on about 10 fF settles well inside the reset
xresetp latp STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetn latn STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetmp midp STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetmn midn STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* isolation inverters
* The nand inputs load latp and latn by a different amount in each latch state,
* which showed up as 2.6 mV of hysteresis. Two inverters a side give the
* strongarm the same load in both states.
* delay.csv inverter (0.42/0.15 and 1.0/0.15), 0.11 to 0.13 ns into 10 fF at ss_cold
xisopp setp latp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisopn setp latp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisonp setn latn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisonn setn latn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetbpp setbp setp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetbpn setbp setp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsetbnp setbn setn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetbnn setbn setn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nand latch, q set by latp low
* nand2 pull-down stacked twice the inverter nfet of delay.csv (0.42/0.15)
xsetp q setbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetq q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetnq q qb setstack VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetnp setstack setbp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

xclearp qb setbn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearq qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearnq qb q clearstack VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclearnn clearstack setbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers
* delay.csv inverter with 20 fF, 0.18 ns fall and 0.22 ns rise at ss_cold
xbufdp D qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufdn D qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufdbp DB q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufdbn DB q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sieve_comparator

* Core with its clock generator, bias and comparator load, without the sequencer. The deck
* drives INP, INN, CHOP, D and DB itself (nodes inp, inn, chop, dforce, dbforce).
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}
.param vcm_level=0.85

* supply, references and bias
vdda vdda 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source refp_pin 50
crefp refp_pin 0 100p
vrefp_meter refp_pin vrefp 0
vrefn refn_source 0 0.45
rrefn refn_source refn_pin 50
crefn refn_pin 0 100p
vrefn_meter refn_pin vrefn 0
vcm vcm_source 0 {vcm_level}
rcm vcm_source vcm 50
ccm vcm 0 100p
vbias bias_rail 0 {vdd}
ibias bias_rail ibias 5u
rbias ibias 0 10meg

* clock, 0.5 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 100

rd dforce d 1k
rdb dbforce db 1k

xbias vdda 0 ibias vbn vcn vbp vcp vbcm sieve_bias
xcore vdda 0 inp inn vcm vrefp vrefn vbn vcn vbp vcp vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db cp cpb dp2 dp2b dbp2 dbp2b outp outn sp sn sp sn cms cms sieve_core
xcomparator vdda 0 outp outn strobe dout dbout sieve_comparator
cdout dout 0 20f
cdbout dbout 0 20f
xclockgen vdda 0 clk chop d db p1 p1b p1d p1db p2 p2b p2d p2db strobe cp cpb
+ dp2 dp2b dbp2 dbp2b sieve_clockgen

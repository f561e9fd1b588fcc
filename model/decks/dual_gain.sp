dual gain: Cs/Cdac of the cores of modulators I and Q from integrator steps at forced D
* The command places the corner header and the cells here.
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}
.param vcm_level=0.85
.param vin=0.24

* supply, references and bias, one network for both modulators
vdda vdda 0 {vdd}
vrefp refp_source 0 1.25
rrefp refp_source vrefp 50
crefp vrefp 0 100p
vrefn refn_source 0 0.45
rrefn refn_source vrefn 50
crefn vrefn 0 100p
vcm vcm_source 0 {vcm_level}
rcm vcm_source vcm 50
ccm vcm 0 100p
vbias bias_rail 0 {vdd}
ibias bias_rail ibias 5u
rbias ibias 0 10meg
xbias vdda 0 ibias vbn vcn vbp vcp vbcm sieve_bias

* clock, 0.5 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 100

* D high in the phi2 of even cycles, changing in mid phi1
vdforce dforce 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vdbforce dbforce 0 pulse({vdd} 0 {tclk/4} 1n 1n {tclk-1n} {2*tclk})

* CHOP high for the phi1 of even cycles, launched on the falling clock as the sequencer does, so
* the input always steps against the DAC and the output stays inside its swing
vchop chop_source 0 pulse({vdd} 0 {tclk/2+1n} 1n 1n {tclk-1n} {2*tclk})

* zero input through cycle 4, then vin from mid phi1 of cycle 5, 1 kohm a side into the shared pins
vinp inp_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level+vin/2})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level-vin/2})
rinn inn_source inn 1k

* Each core has its own clock generator, as each modulator does. One generator for both read
* the two gains 0.058% apart (sigma, 20 seeds) against 0.112% with their own, because the phases
* of each generator carry its own mismatch. The comparators are left out, because D is forced.

* modulator I
rd_i dforce d_i 1k
rdb_i dbforce db_i 1k
rchop_i chop_source chop_i 1k
xclockgen_i vdda 0 clk chop_i d_i db_i p1_i p1b_i p1d_i p1db_i p2_i p2b_i p2d_i p2db_i strobe_i
+ cp_i cpb_i dp2_i dp2b_i dbp2_i dbp2b_i sieve_clockgen
xcore_i vdda 0 inp inn vcm vrefp vrefn vbn vcn vbp vcp vbcm
+ p1_i p1b_i p1d_i p1db_i p2_i p2b_i p2d_i p2db_i cp_i cpb_i dp2_i dp2b_i dbp2_i dbp2b_i
+ outp_i outn_i sp_i sn_i sp_i sn_i cms_i cms_i sieve_core

* modulator Q
rd_q dforce d_q 1k
rdb_q dbforce db_q 1k
rchop_q chop_source chop_q 1k
xclockgen_q vdda 0 clk chop_q d_q db_q p1_q p1b_q p1d_q p1db_q p2_q p2b_q p2d_q p2db_q strobe_q
+ cp_q cpb_q dp2_q dp2b_q dbp2_q dbp2b_q sieve_clockgen
xcore_q vdda 0 inp inn vcm vrefp vrefn vbn vcn vbp vcp vbcm
+ p1_q p1b_q p1d_q p1db_q p2_q p2b_q p2d_q p2db_q cp_q cpb_q dp2_q dp2b_q dbp2_q dbp2b_q
+ outp_q outn_q sp_q sn_q sp_q sn_q cms_q cms_q sieve_core

.control
set num_threads=1
set numdgt=10
save outp_i outn_i outp_q outn_q vrefp vrefn inp inn

* 0.01% of a step is 27 uV. From reltol 1e-4 to 1e-5 the steps moved by 15 uV at most, each
* gain by 0.002% and their ratio by 0.0001% (tt, one clock generator for both cores).
option reltol=1e-4
tran 0.5n 6.944u 0 10n
let tclk = 1/1.152e6
let vdiff_i = v(outp_i) - v(outn_i)
let vdiff_q = v(outp_q) - v(outn_q)
let vref = v(vrefp) - v(vrefn)
let vinput = v(inp) - v(inn)

* states at the end of each phi2, read as the state before the next cycle
foreach cycle 2 3 4 5 6 7 8
  let at = $cycle*tclk - 2e-9
  let state_i = 100
  let state_q = 100
  meas tran state_i find vdiff_i at=$&at
  meas tran state_q find vdiff_q at=$&at
  let state_i_$cycle = state_i
  let state_q_$cycle = state_q
  print state_i_$cycle state_q_$cycle
end

* input at the end of each cycle's phi1, reference at the end of its phi2
foreach cycle 2 3 4 5 6 7
  let sampled = ($cycle + 0.5)*tclk - 5e-9
  let dumped = ($cycle + 1)*tclk - 2e-9
  let input_now = 100
  let vref_now = 100
  meas tran input_now find vinput at=$&sampled
  meas tran vref_now find vref at=$&dumped
  let vin_$cycle = input_now
  let vref_$cycle = vref_now
  print vin_$cycle vref_$cycle
end
.endc
.end

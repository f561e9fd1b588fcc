* Supplies, references, bias, clock and sequencer of the analyzer benches, fed as on chip
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}
.param vcm_level=0.85

* supply, references and bias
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

* clock, 0.5 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 100

* sequencer through d_cosim, held in reset for 10 clocks while the analog settles; the bench
* gives it node dq and its model, whose arguments set the mode
vreset reset_source 0 pwl(0 0 {10.2*tclk} 0 {10.2*tclk+1n} {vdd})
vstart start_source 0 pwl(0 0 {9.2*tclk} 0 {9.2*tclk+1n} {vdd} {11.2*tclk} {vdd} {11.2*tclk+1n} 0)
abridge_in [clk reset_source start_source d dq] [clk_d reset_d start_d d_d dq_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
asequencer [clk_d reset_d start_d d_d dq_d] [chop_d chopq_d busy_d done_d error_d word1_d word0_d ovl_d
+ s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 ent_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sequencer
abridge_chop [chop_d] [chop_a] bridge_chop
.model bridge_chop dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rchop chop_a chop 1k

* tone generator's enable and code, fed as CHOP is
abridge_tone [ent_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [ent_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] bridge_chop
rent ent_a ent 1k
rc6 c6_a c6 1k
rc5 c5_a c5 1k
rc4 c4_a c4 1k
rc3 c3_a c3 1k
rc2 c2_a c2 1k
rc1 c1_a c1 1k
rc0 c0_a c0 1k

* readout bus after done, one volt a set bit: the word index, the word it shows and the word's
* overload flag
abridge_word [done_d word1_d word0_d ovl_d s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0]
+ [done word1 word0 ovl v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] bridge_word
.model bridge_word dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

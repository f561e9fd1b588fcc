* Supplies, references, bias, clock and tone of the analyzer benches, fed as on chip. The deck
* sets tone_amp (differential, V) and tone_phase (degrees at the first sample of the window).
.include $ROOT/benches/include/cells.spice

.param tclk={1/1.152e6}
.param vcm_level=0.85

* start is already high when reset lets go, so sample 0 of the window is launched on the
* first falling edge out of reset (edge 10) and taken when phi1 ends at edge 11
.param first_sample={11.5*tclk}
.param source_phase={tone_phase - 360*first_sample/(144*tclk)}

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

* tone, locked to the clock, through 1 kohm a side
vinp inp_source 0 sin({vcm_level} {tone_amp/2} {1.152e6/144} 0 0 {source_phase})
rinp inp_source inp 1k
vinn inn_source 0 sin({vcm_level} {tone_amp/2} {1.152e6/144} 0 0 {source_phase+180})
rinn inn_source inn 1k

* sequencer through d_cosim, held in reset for 10 clocks while the analog settles; the bench
* gives it node dq and its model, whose arguments set the mode
vreset reset_source 0 pwl(0 0 {10.2*tclk} 0 {10.2*tclk+1n} {vdd})
vstart start_source 0 pwl(0 0 {9.2*tclk} 0 {9.2*tclk+1n} {vdd} {11.2*tclk} {vdd} {11.2*tclk+1n} 0)
abridge_in [clk reset_source start_source d dq] [clk_d reset_d start_d d_d dq_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
asequencer [clk_d reset_d start_d d_d dq_d] [chop_d chopq_d busy_d done_d error_d word1_d word0_d ovl_d
+ s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] sequencer
abridge_chop [chop_d] [chop_a] bridge_chop
.model bridge_chop dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rchop chop_a chop 1k

* readout bus after done, one volt a set bit: the word index, the word it shows and the word's
* overload flag
abridge_word [done_d word1_d word0_d ovl_d s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0]
+ [done word1 word0 ovl v17 v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] bridge_word
.model bridge_word dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* Dual configuration, included by the benches. Both modulators sample the same input on the same
* clock, and one bias network feeds both, so no bias line is ever switched.

.subckt sieve_analyzer_dual VDDA VSSA INP INN VREFP VREFN VCM IBIAS CLK CHOP D DB CHOPQ DQ DQB

xbias VDDA VSSA IBIAS VBN VCN VBP VCP VBCM sieve_bias
xi VDDA VSSA INP INN VREFP VREFN VCM VBN VCN VBP VCP VBCM CLK CHOP D DB P2I sieve_modulator
xq VDDA VSSA INP INN VREFP VREFN VCM VBN VCN VBP VCP VBCM CLK CHOPQ DQ DQB P2Q sieve_modulator

.ends sieve_analyzer_dual

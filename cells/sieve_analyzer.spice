* Single configuration, included by the benches

* PHI2 and VBN serve the tone generator beside the analyzer
.subckt sieve_analyzer VDDA VSSA INP INN VREFP VREFN VCM IBIAS CLK CHOP D DB PHI2 VBN

xbias VDDA VSSA IBIAS VBN VCN VBP VCP VBCM sieve_bias
xi VDDA VSSA INP INN VREFP VREFN VCM VBN VCN VBP VCP VBCM CLK CHOP D DB PHI2 sieve_modulator

.ends sieve_analyzer

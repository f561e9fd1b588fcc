* Single configuration, included by the benches

.subckt sieve_analyzer VDDA VSSA INP INN VREFP VREFN VCM IBIAS CLK CHOP D DB

xbias VDDA VSSA IBIAS VBN VCN VBP VCP VBCM sieve_bias
xi VDDA VSSA INP INN VREFP VREFN VCM VBN VCN VBP VCP VBCM CLK CHOP D DB sieve_modulator

.ends sieve_analyzer

* Every MIM has its top plate (first node) on the summing-node side and its met3 bottom plate on
* the switch or output side, where the plate's parasitic does no harm.

.subckt sieve_core VDDA VSSA INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CP CPB DP2 DP2B DBP2 DBP2B OUTP OUTN SP SN GP GN CMS CMG

xchopper VDDA VSSA INP INN VCM CP CPB P1 P1B P1D P1DB P2 P2B P2D P2DB SP SN sieve_chopper
xdac VDDA VSSA VREFP VREFN VCM DP2 DP2B DBP2 DBP2B P1 P1B P1D P1DB P2 P2B SP SN sieve_dac
xota VDDA VSSA GP GN OUTP OUTN CMS CMG VCM VBN VCN VBP VCP P1 P1B P2 P2B VBCM sieve_ota

* integrating capacitors, 6 units a side
xcfp1 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp2 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp3 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp4 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp5 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfp6 SN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn1 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn2 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn3 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn4 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn5 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn6 SP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends sieve_core

* The analyzer tops hold this cell once (single) or twice (dual). The pin pairs GP/SP, GN/SN and
* CMG/CMS of the core are joined here, so the loop-gain bench can open them on the core alone.

.subckt sieve_modulator VDDA VSSA INP INN VREFP VREFN VCM VBN VCN VBP VCP VBCM CLK CHOP D DB P2

xcore VDDA VSSA INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CP CPB DP2 DP2B DBP2 DBP2B OUTP OUTN SP SN SP SN CMS CMS sieve_core
xcomparator VDDA VSSA OUTP OUTN STROBE D DB sieve_comparator
xclockgen VDDA VSSA CLK CHOP D DB P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE CP CPB
+ DP2 DP2B DBP2 DBP2B sieve_clockgen

* estimated wire loads between blocks
* Each block is drawn and extracted on its own, so the wiring between them stays an estimate
* until the blocks of a modulator are placed together.
cwp1 P1 VSSA 20f
cwp1b P1B VSSA 20f
cwp1d P1D VSSA 20f
cwp1db P1DB VSSA 20f
cwp2 P2 VSSA 20f
cwp2b P2B VSSA 20f
cwp2d P2D VSSA 20f
cwp2db P2DB VSSA 20f
cwcp CP VSSA 15f
cwcpb CPB VSSA 15f
cwst STROBE VSSA 10f
cwd D VSSA 10f
cwdb DB VSSA 10f
cwdp DP2 VSSA 10f
cwdpb DP2B VSSA 10f
cwdbp DBP2 VSSA 10f
cwdbpb DBP2B VSSA 10f

* this modulator's run of the bias lines
cwvbn VBN VSSA 10f
cwvcn VCN VSSA 10f
cwvbp VBP VSSA 10f
cwvcp VCP VSSA 10f
cwvbcm VBCM VSSA 10f

.ends sieve_modulator

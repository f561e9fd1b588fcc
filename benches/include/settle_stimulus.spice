* full-scale steps for the core of core_bench.spice

* D alternates from the first cycle, changing in mid phi1
vdforce dforce 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vdbforce dbforce 0 pulse({vdd} 0 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vchop chop_source 0 {vdd}
rchop chop_source chop 1k

* differential input of 0.6 Vref against the DAC from cycle 5 on, so the output steps between
* -0.27 V and +0.24 V. The input moves in mid phi1, while the sampling capacitors follow it and
* the summing nodes are isolated, because a step in mid phi2 couples through the chopper's
* parasitics into the summing nodes and its glitch would be read as settling.
vinp inp_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level+0.24}
+ {6.25*tclk} {vcm_level+0.24} {6.25*tclk+1n} {vcm_level-0.24} {7.25*tclk} {vcm_level-0.24}
+ {7.25*tclk+1n} {vcm_level+0.24} {8.25*tclk} {vcm_level+0.24} {8.25*tclk+1n} {vcm_level-0.24})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level-0.24}
+ {6.25*tclk} {vcm_level-0.24} {6.25*tclk+1n} {vcm_level+0.24} {7.25*tclk} {vcm_level+0.24}
+ {7.25*tclk+1n} {vcm_level-0.24} {8.25*tclk} {vcm_level-0.24} {8.25*tclk+1n} {vcm_level+0.24})
rinn inn_source inn 1k

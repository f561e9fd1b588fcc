ota loop dual: loop gain of the held core with a second core on the bias network of each copy
.include $ROOT/benches/include/loop_bench.spice

* Each copy's bias network and references also feed the core of modulator Q, held in the same
* phase with its pin pairs joined as in the analyzer and its own steady-state paths.
.subckt held_load VDDA VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CP CPB DP2 DP2B DBP2 DBP2B
xcore VDDA 0 INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB CP CPB DP2 DP2B DBP2 DBP2B OUTP OUTN SP SN SP SN CMS CMS sieve_core
xpaths VDDA VCM VBCM INP INN OUTP OUTN SP SN CMS held_paths
.ends held_load

xload_1vd vdda vcm_1vd vrefp_1vd vrefn_1vd vbn_1vd vcn_1vd vbp_1vd vcp_1vd vbcm_1vd
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high held_load
xload_1id vdda vcm_1id vrefp_1id vrefn_1id vbn_1id vcn_1id vbp_1id vcp_1id vbcm_1id
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high held_load
xload_1vc vdda vcm_1vc vrefp_1vc vrefn_1vc vbn_1vc vcn_1vc vbp_1vc vcp_1vc vbcm_1vc
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high held_load
xload_1ic vdda vcm_1ic vrefp_1ic vrefn_1ic vbn_1ic vcn_1ic vbp_1ic vcp_1ic vbcm_1ic
+ high 0 high 0 0 high 0 high vdda 0 0 high 0 high held_load

xload_2vd vdda vcm_2vd vrefp_2vd vrefn_2vd vbn_2vd vcn_2vd vbp_2vd vcp_2vd vbcm_2vd
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high held_load
xload_2id vdda vcm_2id vrefp_2id vrefn_2id vbn_2id vcn_2id vbp_2id vcp_2id vbcm_2id
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high held_load
xload_2vc vdda vcm_2vc vrefp_2vc vrefn_2vc vbn_2vc vcn_2vc vbp_2vc vcp_2vc vbcm_2vc
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high held_load
xload_2ic vdda vcm_2ic vrefp_2ic vrefn_2ic vbn_2ic vcn_2ic vbp_2ic vcp_2ic vbcm_2ic
+ 0 high 0 high high 0 high 0 vdda 0 high 0 0 high held_load

.control
set num_threads=1
.include $ROOT/benches/include/loop_operating_point.spice
.include $ROOT/benches/include/measure_loop.spice
rusage time
.endc
.end

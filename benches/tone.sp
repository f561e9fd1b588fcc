tone: 0.5 Vref fundamental at 30 degrees, M = 2, in phase then quadrature
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
set num_threads=1

* KLU solves the same matrix as the default sparse solver, a fifth faster on the extracted core
option klu
save done v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 d vdda
save xdut.outp xdut.outn vrefp vrefn
tran 10n 512u 0 20n
.include $ROOT/benches/include/read_signatures.spice
echo "finished = $&finished"
echo "i11 = $&i11"
echo "i21 = $&i21"
echo "ones_pct = $&ones_pct"

.include $ROOT/benches/include/read_boundaries.spice
.endc
.end

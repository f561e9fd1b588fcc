zero: inputs at VCM through their source resistors, M = 2
.param tone_amp=0 tone_phase=0
.include $ROOT/benches/include/analyzer_bench.spice

.control
set num_threads=1

* KLU solves the same matrix as the default sparse solver, a fifth faster on the extracted core
option klu
save done v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 d vdda
tran 10n 512u 0 20n
.include $ROOT/benches/include/read_signatures.spice
echo "finished = $&finished"
echo "i11 = $&i11"
echo "i21 = $&i21"
echo "ones_pct = $&ones_pct"
.endc
.end

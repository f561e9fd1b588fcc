* time-shared run of the single analyzer, M = 2: in phase, quadrature, then the words after done
.include $ROOT/benches/include/transient_options.spice
save done word1 word0 ovl v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 d vdda
save xdut.xi.outp xdut.xi.outn vrefp vrefn
tran 10n 515u 0 20n

* the last bit of the quadrature window is counted on edge 588
let tclk = 1/1.152e6
let window_end = (11 + 576)*tclk
.include $ROOT/benches/include/read_signatures.spice
let finished = finished and (word_2 eq -131072) and (word_3 eq -131072)
let i11 = word_0
let i21 = word_1

set bit_node = d
let from_time = 12*tclk
let to_time = 588*tclk
.include $ROOT/benches/include/read_ones.spice

echo "finished = $&finished"
echo "i11 = $&i11"
echo "i21 = $&i21"
echo "overload_i11 = $&overload_0"
echo "overload_i21 = $&overload_1"
echo "ones_pct = $&ones_pct"

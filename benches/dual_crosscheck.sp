dual cross-check: 0.5 Vref fundamental at 30 degrees, M = 2, parallel then the roles swapped
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_dual_bench.spice
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=2" "+harmonic=1" "+periods=2" "+loopback=0"]

.control
.include $ROOT/benches/include/transient_options.spice
save done word1 word0 ovl v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 d dq vdda
save xdut.xi.outp xdut.xi.outn xdut.xq.outp xdut.xq.outn vrefp vrefn
tran 10n 515u 0 20n

* two windows, the last bit counted on edge 588; word 2 is I11 of modulator Q and word 3 I21 of
* modulator I, both from the second window
let tclk = 1/1.152e6
let window_end = (11 + 576)*tclk
.include $ROOT/benches/include/read_signatures.spice
echo "finished = $&finished"
echo "i11 = $&word_0"
echo "i21 = $&word_1"
echo "i11_swapped = $&word_2"
echo "i21_swapped = $&word_3"
echo "overload_i11 = $&overload_0"
echo "overload_i21 = $&overload_1"
echo "overload_i11_swapped = $&overload_2"
echo "overload_i21_swapped = $&overload_3"

set bit_node = d
set modulator = xdut.xi
set label = "_i"
set boundaries = ( 0 144 288 432 576 )
.include $ROOT/benches/include/read_boundaries.spice
set bit_node = dq
set modulator = xdut.xq
set label = "_q"
.include $ROOT/benches/include/read_boundaries.spice
rusage time
.endc
.end

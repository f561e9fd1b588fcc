* Dual analyzer with its sequencer; the deck gives the sequencer model and so its mode
.include $ROOT/benches/include/analyzer_sources.spice
.include $ROOT/benches/include/tone_source.spice

xdut vdda 0 inp inn vrefp vrefn vcm ibias clk chop d db chopq dq dqb sieve_analyzer_dual

abridge_chopq [chopq_d] [chopq_a] bridge_chop
rchopq chopq_a chopq 1k

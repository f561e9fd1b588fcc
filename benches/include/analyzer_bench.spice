* Single analyzer with its sequencer in the time-shared mode, the only one it has
.include $ROOT/benches/include/analyzer_sources.spice
.include $ROOT/benches/include/tone_source.spice

xdut vdda 0 inp inn vrefp vrefn vcm ibias clk chop d db phi2 vbn sieve_analyzer

* modulator Q's bit input of the sequencer is tied low
vdq dq 0 0
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=0" "+harmonic=1" "+periods=2" "+loopback=0"]

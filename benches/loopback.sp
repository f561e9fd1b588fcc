loopback: the analyzer on its own generator's tone, M = 2, in phase then quadrature
.include $ROOT/benches/include/analyzer_sources.spice

xdut vdda 0 tonep tonen vrefp vrefn vcm ibias clk chop d db phi2 vbn sieve_analyzer
xtone vdda 0 vrefp vrefn vbn ent phi2 c6 c5 c4 c3 c2 c1 c0 tonep tonen sieve_tone

* input of the signal chain on each output
rchainp tonep vcm 100k
cchainp tonep 0 10p
rchainn tonen vcm 100k
cchainn tonen 0 10p

* modulator Q's bit input of the sequencer is tied low
vdq dq 0 0
.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=0" "+harmonic=1" "+periods=2" "+loopback=1"]

.control
.include $ROOT/benches/include/time_shared_run.spice

set modulator = xdut.xi
set bit_node = d
set label = ""
set boundaries = ( 0 144 288 432 576 )
.include $ROOT/benches/include/read_boundaries.spice
rusage time
.endc
.end

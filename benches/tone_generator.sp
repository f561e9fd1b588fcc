tone_generator: sieve_tone over one period into its load and the analyzer's sampling network
* the analyzer input comes from the generator alone, so the bench tone is not included
.include $ROOT/benches/include/tone_generator_circuit.spice

.control
.include $ROOT/benches/include/transient_options.spice
set wr_singlescale
set wr_vecnames
save tonep tonen p1 p2 i(vtone) i(vrefp)

* 26 clocks to settle, then 146 whole clocks kept
let tclk = 1/1.152e6
let from_time = 26*tclk
let to_time = 170*tclk
let keep_time = 24*tclk
tran 1n $&to_time $&keep_time 5n

.include $ROOT/benches/include/measure_tone_currents.spice

let vdiff = v(tonep) - v(tonen)
linearize vdiff p1 p2
wrdata tone_wave.txt vdiff p1 p2

rusage time
.endc
.end

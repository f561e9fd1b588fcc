tone_generator_idle: sieve_tone with ENT held low, its supply and reference currents
.include $ROOT/benches/include/tone_generator_circuit.spice

.control
.include $ROOT/benches/include/transient_options.spice
save i(vtone) i(vrefp)

* ENT held low through the sequencer's 1 kohm
alter roff resistance=1
tran 10n 17.4u 0 20n
let idle_from = 10/1.152e6
let idle_to = 20/1.152e6
let ioff = 1
let ioffref = 1
meas tran ioff avg i(vtone) from=$&idle_from to=$&idle_to
meas tran ioffref avg i(vrefp) from=$&idle_from to=$&idle_to
let i_off = -(ioff + ioffref)*1e6
echo "i_off_ua = $&i_off"
rusage time
.endc
.end

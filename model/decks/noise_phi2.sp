noise phi2: integrated differential output noise of the core held in phi2
* The command places the corner header and the cells here.
* ngspice has no periodic noise analysis, so this is the noise of the core frozen in phi2 and an
* estimate of what each transfer leaves on the output.

.include $ROOT/model/decks/held_phi2.spice

vdda vdda 0 {vdd}
xheld vdda outp outn sp sn sp sn held_phi2

* input source of the analysis, off the circuit
vnoise noiseinput 0 dc 0 ac 1
rnoise noiseinput 0 1k

* ngspice refuses .noise under KLU, so the sparse solver is named here.
.options sparse

* The band starts at 100 Hz, fifteen times the resonance of the DC paths, where the feedback is
* capacitive to 0.5%. Slower noise is mostly flicker noise, which the half-window flip treats
* like an offset, and moving the start to 1 kHz changed the total by under 1% at tt. Thermal
* noise of the OTA and of the phi2 switches dominates and rolls off above the closed-loop
* bandwidth of some 10 MHz. The decade above 1 GHz still added about 2% at tt, so the band runs
* on to 10 GHz.

.control
set num_threads=1
.include $ROOT/model/decks/measure_noise.spice
echo "noise_phi2_vrms = $&noise_total"
.endc
.end

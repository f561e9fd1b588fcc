# iron-sieve

iron-sieve is a sine-wave analyzer IP on SKY130 for the built-in self-test of an audio-band signal chain. It recovers the amplitude and phase of an 8 kHz test tone's fundamental, its DC level and its first four harmonics, with no tester attached. A single fully differential first-order switched-capacitor sigma-delta modulator samples the tone at 1.152 MHz (N = 144 samples a period). Its sampling switches multiply the input by a square wave of period T/k, or by the same wave shifted by T/4k, and an up/down counter in the sequencer sums the modulator's bits over M tone periods into the in-phase and quadrature signatures. The sign of the count flips at the middle of each window, which cancels the modulator's own offset. The method is that of *A Low-power Technique for Extracting the Main Characteristics of an Analog Sine-wave Signal* (Ziabakhsh, Alavi Rad, Saberkari, Baradaran Shokouhi, 2008 IAJC-IJME International Conference), Section II.

The IP comes in two configurations. The single configuration (`sieve_analyzer`) holds one modulator and measures the in-phase and quadrature signatures in successive windows. The dual configuration (`sieve_analyzer_dual`) holds a second matched modulator on the same bias network and clock, so that both signatures come from the same tone periods (parallel mode) or every signature is measured on both modulators (cross-check mode). The sequencer serves both with one netlist through its mode input.

Every device is a 1.8 V device of SKY130, at a supply of 1.62 V to 1.98 V and -40 C to 125 C.

```
                 VREFP VREFN VCM                        IBIAS
                      |                                   |
   INP --+   +--------+--------------------------+   +----+-------+
   INN --+-->| sieve_modulator (xi)              |<--| sieve_bias |
         |   |  sieve_core: sieve_chopper,       |   +----+-------+
         |   |    sieve_dac, sieve_ota, Cf       |        |
         |   |  sieve_comparator, sieve_clockgen |        |   dual
         |   +---+----------------+--------------+        |   configuration
         |       | D              ^ CHOP         <- CLK   |   only
         |   +---+----------------+--------------+        |
         +-->| sieve_modulator (xq), as xi       |<-------+
             +---+----------------+--------------+
                 | DQ             ^ CHOPQ
                 v                |
          +-------------------------------------------+
          | rtl/sieve_sequencer.sv (d_cosim in benches) |--> signatures by readout address
          | MODE: time-shared, parallel, cross-check    |
          +-------------------------------------------+
```

## Results

The figures below come from the whole `signoff run` of every configuration in `signoff/` inside a clean-clone `.ci/run` on this machine, on 2026-12-25, on commit 43ff685, with the long decks under `option bypass=1`. The integrator core (`sieve_core`: chopper, DAC, OTA and the feedback capacitors), the comparator, the clock generator and the bias network are simulated from their extracted layouts in every row, and the tone generator from its schematic, with the sequencer in Icarus through d_cosim where it acts. The wire loads between the blocks of a modulator stay estimates until the blocks are placed together. Rows marked model come from the Python model, whose parameters are taken at each corner from block benches of the same netlists in the same run. The residue-corrected figures of every long deck at every corner were compared with the clean-clone run on ee30318, where the comparator, the clock generator and the bias network were schematics: none moved by more than 0.05% or 0.2 count, and raw I21 moved by 4 counts in seven places where a boundary state fell the other way (Design notes, The long decks on the drawn blocks). The datasheet (iron-sieve sine-wave analyzer, in `doc/`) holds the same results with the model's parameters and the main curves.

### Single configuration

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 (`tone`) | within 5% | -1.10% | 0.30% | 0.30% | -1.10% | extracted |
| The same with the boundary residues removed (`tone`) | within 0.9% | -0.005% | 0.066% | 0.015% | 0.056% | extracted |
| Fundamental error at 225 degrees (`agree_225`) | within 5% | 0.81% | | | 0.81% | extracted |
| The same with the boundary residues removed | within 0.9% | -0.016% | | | 0.046% | extracted |
| I11 and I21 with zero input, M = 2 (`zero`) | within 4 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted |
| Share of ones of D over both zero windows (`zero`) | 40% to 60% | 49.98% | 50.00% | 49.98% | 49.98% | extracted |
| I11 and I21 with zero input over 20 mismatch seeds (`offset_mc`) | within 4 counts | at most 2 | | | | model fed by offset benches of the extracted core and comparator |
| OTA DC gain in integrator feedback (`ota_loop`) | at least 50 dB | 64.7 dB | 63.7 dB | 64.6 dB | 63.8 dB | extracted |
| Differential phase margin, worse of phi1 and phi2 (`ota_loop`, also core_phase_margin) | at least 60 degrees | 80.6 | 86.5 | 82.4 | 77.0 | extracted |
| Common-mode phase margin, CMFB capacitors held (`ota_loop`) | at least 60 degrees | 87.2 | 86.5 | 86.4 | 87.1 | extracted |
| Integrator settling to 0.1% (`settle`) | at most 200 ns | | 126.0 ns | | | extracted |
| Output common mode within 20 mV after a 5 us supply ramp (`startup`) | at most 20 us | 7.8 us | 7.8 us | 7.8 us | 7.8 us | extracted |
| Analog supply power (`power`) | at most 0.55 mW | 0.087 mW | | | | extracted |
| Third harmonic at -40 dBc over M = 256 (`hd3`) | within 10% | -0.73% | -0.73% | -0.73% | -0.73% | model |
| Third harmonic at -50 dBc over M = 512 (`hd3`, stretch) | within 10% | 1.44% | -1.86% | 1.44% | 1.44% | model |
| Model minus transistors, I11 and I21 of the 30 degree tone (`tone`) | within 3 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model and extracted |
| The same with the boundary residues removed (`tone`, printed) | | -0.04, 0.08 | -0.14, 0.11 | -0.08, 0.06 | -0.14, 0.11 | model and extracted |
| Model minus transistors at 225 degrees (`agree_225`) | within 3 counts | 0, 0 | | | 0, 0 | model and extracted |
| Integrator step per bit against Cdac Vref / Cf (`dac_step`) | within 0.1% | -0.65% | -0.48% | -0.57% | -0.68% | extracted |
| Comparator hysteresis (`comparator`) | within 0.5 mV | 0 | 0 | 0 | 0 | extracted |
| Sequencer bench against the model's signatures, every mode (`sequencer`) | 0 failures | 0 of 2284 checks | | | | RTL |
| Unknown outputs after reset (`sequencer_reset`) | 0 | 0 | | | | RTL |
| Routing, antenna and DRC violations of the stock flow (`sequencer_flow`) | 0 | 0 | | | | OpenROAD |
| Setup and hold slack, slow view, 5% derate (`sequencer_flow`) | at least 0 ns | 519.62 ns, 0.3745 ns | | | | OpenROAD |
| Setup and hold slack, fast view, 5% derate (`sequencer_flow`) | at least 0 ns | 520.39 ns, 0.1125 ns | | | | OpenROAD |
| In-range windows flagged as overloaded, 2740 windows (`hd3`) | 0 | 0 | 0 | 0 | 0 | model with the swing bench |
| 0.9 Vref windows left unflagged, 920 windows (`hd3`) | 0 | 0 | 0 | 0 | 0 | model with the swing bench |

### Dual configuration

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref at 30 degrees, M = 2, parallel mode (`dual_tone`; at tt the first window of `dual_crosscheck`) | within 5% | -1.10% | 0.30% | 0.30% | -1.10% | extracted |
| The same with each modulator's boundary residues removed | within 0.9% | -0.013% | 0.029% | -0.001% | 0.063% | extracted |
| Cross-check difference, I11 of I minus I11 of Q, and I21 of Q minus I21 of I (`dual_crosscheck`) | within 10 counts | 0, 0 | | | | extracted |
| The same with the boundary residues removed (printed) | | 0.002, -0.001 | | | | extracted |
| Cross-check mean, fundamental error (printed) | | -1.10%, -0.013% corrected | | | | extracted |
| I11 of I and I21 of Q with zero input, parallel mode (`dual_zero`) | within 4 counts | | | | 0, 0 | extracted |
| Share of ones of DI and DQ over the zero window (`dual_zero`) | 40% to 60% | | | | 49.98%, 49.98% | extracted |
| Analog supply power (`dual_power`) | at most 0.55 mW (goal 0.2 mW) | 0.145 mW | | | | extracted |
| Gain of Q over I, less one, over 20 mismatch seeds (`dual_gain`) | within 1% | -0.154% to 0.194% | | | | extracted |
| Cross-check mean against a modulator of the mean gain, same seeds (`dual_gain`) | within 0.1% | -0.0139% to 0.0117% | | | | model with the extracted gains |
| Tone 0.1% off the 144th of the clock, M = 64, parallel mode (`hd3`) | within 5% | -0.81% | -0.81% | -0.81% | -0.82% | model |
| The same, time-shared mode (`hd3`, printed) | | -20.5% | -20.5% | -20.5% | -20.5% | model |
| Non-overlap gap with modulator Q's clock generator on CLK (`clockgen_dual`) | 2 ns to 25 ns | 7.16 ns | 11.86 ns | 12.27 ns | 4.34 ns | extracted |
| CHOP after the delayed phi1, the same load (`clockgen_dual`) | at least 1 ns | 8.04 ns | 13.17 ns | 13.62 ns | 4.97 ns | extracted |
| Settling to 0.1% with modulator Q on the bias lines (`settle_dual`) | at most 200 ns | 92.3 ns | 126.0 ns | 113.1 ns | 71.7 ns | extracted |
| OTA DC gain with a second core on the bias network (`ota_loop_dual`) | at least 50 dB | 64.7 dB | 63.7 dB | 64.6 dB | 63.8 dB | extracted |
| Differential phase margin, the same load (`ota_loop_dual`) | at least 60 degrees | 80.6 | 86.5 | 82.4 | 77.0 | extracted |
| Common-mode phase margin, the same load (`ota_loop_dual`) | at least 60 degrees | 87.5 | 86.8 | 86.8 | 87.6 | extracted |

### Tone generator

The on-chip tone generator `sieve_tone` (a string of 394 identical res_high_po units, binary tap trees, code latches transparent in phi2 and two unity-gain buffers) sits beside the analyzer and is driven by the sequencer from the same clock, with its loopback setting on. Its own figures come from its schematic, fed by the extracted clock generator and bias network, in the same CI run; the loopback runs the analyzer with its four blocks extracted on the generator's schematic.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Amplitude of the 144 samples against 0.5 Vref (`tone_generator`) | within 0.5% | -0.022% | 0.074% | -0.013% | -0.054% | generator schematic |
| Worst of harmonics 2 to 7 (`tone_generator`) | at most -60 dBc (goal -70) | -75.2 dBc | -74.7 dBc | -74.0 dBc | -75.3 dBc | generator schematic |
| Worst of harmonics 2 to 7 over 20 seeds (`tone_taps`) | at most -60 dBc | -77.8 to -65.4 dBc | | | | generator schematic, tap operating points |
| Settling margin before phi1 ends, 0.1% of A (`tone_generator`) | at least 0 ns | 119.5 ns | 85.4 ns | 159.5 ns | 166.5 ns | generator schematic |
| Buffer phase margin with its load (`tone_buffer_loop`) | at least 60 degrees | 88.3 | 93.6 | 89.1 | 84.9 | generator schematic |
| Generator supply current, on (`tone_generator`) | at most 30 uA at tt | 26.7 uA | 25.6 uA | 25.7 uA | 28.2 uA | generator schematic |
| Supply and reference current, ENT low (`tone_generator`) | below 1 uA | 0.068 uA | 0.086 uA | 0.056 uA | 0.074 uA | generator schematic |
| Loopback on transistors, fundamental against the designed 0.4999 Vref, M = 2 (`loopback`) | within 5% | 1.88% (0.001% without the boundary residues) | | | | generator schematic, other blocks extracted |
| Loopback, worst of H2 to H4 read at M = 512 (`tone_generator`) | at most -50 dBc | -69.9 dBc | -70.9 dBc | -69.9 dBc | -70.9 dBc | model with the corner's levels |

### Drawn blocks

Each drawn block is signed off on its own layout by its own configuration, which includes its locked corner file and runs DRC (KLayout and Magic), LVS, capacitance extraction and one row of its own on the block alone, simulated from its extraction at every corner.

| Block (configuration) | Size | Row (bench) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| Integrator core (`sieve_core`) | 324.6 um x 86.1 um | Differential phase margin (`ota_loop`) | at least 60 degrees | 80.6 | 86.5 | 82.3 | 76.9 |
| Comparator (`sieve_comparator`) | 91.3 um x 19.4 um | Hysteresis, and wrong 1 mV decisions (`comparator`) | within 0.5 mV, none | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Clock generator (`sieve_clockgen`) | 79.2 um x 69.6 um | Non-overlap gap, worse phase (`clockgen`) | 2 ns to 25 ns | 7.16 ns | 11.86 ns | 12.27 ns | 4.33 ns |
| Bias network (`sieve_bias`) | 87.0 um x 29.0 um | Largest bias line excursion under a running modulator (`bias_disturbance`) | at most 10 mV | 8.28 mV | 7.62 mV | 6.17 mV | 7.93 mV |

The planted layout fault of the clock generator (the second phase 2 delay unit's top plate left unconnected) is caught by LVS.

The run of `signoff/iron_sieve.toml` ended in SIGNOFF OPEN with one open item, the step per bit, which misses its limit at every corner and stands in `signoff/pending` after three attempts, whose records the row carries as out of reach. The six planted faults of the analyzer (the DAC switches on D alone, the stored signatures left out of reset, the pmos cascode-gate pair with its source on the rail, the two counters' words swapped in the cross-check's second window, the overload flags not cleared by an accepted start, and the tone string's taps of levels +3 and -3 crossed) were each caught. The overload flag was set at 0.9 Vref on transistors in the run recorded in `doc/overload.rst` (`make overload_09`, before the blocks were drawn). The four configurations of the drawn blocks ended in SIGNOFF PASS.

The tone at tt reads -1.10% (I21 = -64) in this run, where the run on the schematic blocks read 0.30% (I21 = -68), and its residue-corrected error moved from -0.009% to -0.005%. A state within a fraction of a count of the comparator's threshold at a window boundary falls the other way, which moves a signature by whole counts while the corrected figure stays put. The model agreement reads 0 counts at every corner in both runs.

The sequencer goes through the stock OpenROAD flow for sky130hd in the bench `sequencer_flow`, from synthesis to a routed and filled layout with its GDS. The flow repairs timing at a slow and a fast Liberty view of the kit together, and the slack is read afterwards from the final layout with the flow's one OpenRCX extraction at both views and a 5% derate on early and late delays. The kit has no view at 125 C or 1.98 V, so `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95` stand in. Violations add the detailed router's remaining errors, the nets that break the antenna rule and the markers of the flow's KLayout DRC. The flow's LVS step is not run. The clock is the 868.06 ns period of CLK, and every register takes its falling edge. Inputs and outputs are given 20% of the period, counted from the mean arrival of the clock tree, with a minimum of 0 ns, and the hold slack includes the removal check of rst_n.

Outside CI, `make crossings` ran each block's shortest bench at four crossings of the specification's ranges, with the four blocks extracted, on 2026-12-25. The step per bit missed at every crossing, and the bias network's line disturbance missed its 10 mV at three (14.1 mV at ff_hot_high, 10.2 mV at ss_hot_passives_low and 12.6 mV at ff_cold_passives_high); the crossings are outside the sign-off corners, and every figure is in `doc/crossings.rst`. `make zero_mismatch` records the transistor `zero` bench beside the model at two of the same seeds in `doc/zero_mismatch.rst`.

![The drawn integrator core](doc/plots/sieve_core_layout.png)

## Use

On a fresh machine with the tools below, in a clone of this repository:

```
make tone           # the analyzer on the 0.5 Vref tone at tt: signatures, amplitude and phase
make tone_string    # the tone string's unit count and cells/sieve_tone_string.spice
make check          # the Python and Icarus tests, then signoff run on every configuration
make layout         # build/gds/NAME.gds from each layout/NAME.py (core, comparator, clock generator, bias)
make plots          # the datasheet's curves (hd3, ota_loop and tone_generator at tt) and the layout pictures
make crossings      # the shortest benches at the crossings, written to doc/crossings.rst
make zero_mismatch  # zero on transistors beside the model at two seeds, doc/zero_mismatch.rst
make flow           # the sequencer through the OpenROAD flow in build/flow, and its figures
make overload_09    # the tone deck at 0.9 Vref at tt, which must set both overload flags
make numerics       # the long decks with and without the transient settings (JOBS=4 at a time)
make bench_times    # each bench's CPU time from the last make check
```

`make tone` builds the sizing tables, the sequencer and the core's layout, runs the `tone` bench at tt on the extracted core (the block benches and the tone deck, about ten minutes of one core) and prints the signatures `i11` and `i21`, the recovered amplitude `a1_amplitude_vref` and `a1_amplitude_mv` (differential), the phase `a1_phase_deg`, the errors `a1_error_pct` and `a1_gain_error_pct`, and the model's agreement `di11` and `di21`.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Verilator for lint, Python 3.11 with pytest, gdstk and matplotlib, Magic and Netgen for the layout checks, OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys, OpenROAD and KLayout) for the sequencer's flow, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of `signoff/iron_sieve.toml` at its corners, and only its last line SIGNOFF PASS means signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`. `.ci/run` installs the Python and system packages it uses (pytest, gdstk, matplotlib, make, patch), builds everything from source and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sized from the tables, the tone generator `sieve_tone` (its string `sieve_tone_string` is generated by `sizing/tone_string.py`, and its buffer is `sieve_tone_buffer`), the modulator `sieve_modulator` (core, comparator, clock generator), and the tops `sieve_analyzer` and `sieve_analyzer_dual` included by the benches |
| `sizing/` | the tone string's unit count and netlist (`make tone_string`), gm/ID, Ron and gate delay tables generated with ngspice, and their look-ups |
| `rtl/` | the sequencer, its d_cosim wrapper, its self-checking testbench and its reset test |
| `benches/` | plain ngspice decks, one a bench, for both configurations, and the post-processing of the tone runs |
| `flow/` | the OpenROAD configuration, constraints and script of the sequencer, and the reading of its reports |
| `layout/` | one gdstk script a drawn block, `sieve_core.py` (integrator core), `sieve_comparator.py`, `sieve_clockgen.py` and `sieve_bias.py`, on the shared helpers `transistors.py`, `capacitors.py` and `layers.py`, and `plot.py` for the pictures |
| `crossings/` | the configuration of the crossing corners, outside `signoff/`, and the script of `make crossings` |
| `overload/` | the configuration and deck of the transistor run at 0.9 Vref (`make overload_09`), outside `signoff/` |
| `numerics/` | the comparison of the long decks' transient settings (`make numerics`), the residue-corrected figures of two runs side by side (`numerics/drawn.py`) and the table of each bench's CPU time (`make bench_times`) |
| `model/` | the modulator model with its leak, settling, offsets and noise, the signature arithmetic, the modes of the dual configuration, the block benches that feed it, the overload flag's rule and study, the tone generator's levels, harmonics and settling and the loopback on its levels, and the commands of the benches `tone`, `agree_225`, `hd3` (with the overload study), `offset_mc`, `dual_gain` and `tone_generator` |
| `signoff/` | the configurations of the analyzer and of the four drawn blocks, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | datasheet, design review, design notes, the sequencer's reference and the overload flag's reference |

## Run times

Each bench's own CPU time in the clean-clone CI run of commit 43ff685 on 2026-12-25, with the integrator core, the comparator, the clock generator and the bias network extracted, read from the run folders by `make bench_times`: a deck's ngspice `rusage time` (its analyses) and a command bench's printed CPU time of itself and every simulator it waited for. The long decks and the generator's deck run with `option bypass=1` and KLU; the generator's deck keeps a 5 ns step limit, so the 0.4 mV band of its settling row is resolved. The checks that `signoff` makes itself (extraction, LVS and DRC of the four drawn blocks) and the planted faults are not in the table.

| Bench | Runs (CPU seconds) | CPU-minutes |
|---|---|---|
| tone (block benches, then 594 clocks) | tt 535, ss_hot 503, ss_cold 572, ff_cold 541 | 35.9 |
| zero (594 clocks) | tt 479, ss_hot 448, ss_cold 516, ff_cold 483 | 32.1 |
| dual_tone (parallel, two modulators) | ss_hot 493, ss_cold 574, ff_cold 516 | 26.4 |
| tone_generator (170 clocks of the generator alone, its idle run, then the block benches and the model's loopback reading) | tt 322, ss_hot 332, ss_cold 336, ff_cold 358 | 22.5 |
| agree_225 (block benches, then 594 clocks) | tt 555, ff_cold 569 | 18.7 |
| loopback (594 clocks, the analyzer and the generator) | tt 1120 | 18.7 |
| dual_crosscheck (594 clocks, two modulators) | tt 991 | 16.5 |
| sequencer_flow (two threads) | tt 758 | 12.6 |
| dual_gain (20 seeds) | 28 to 32 a seed | 10.2 |
| offset_mc (20 seeds) | 29 to 30 a seed | 9.8 |
| dual_zero (parallel, two modulators) | ff_cold 520 | 8.7 |
| settle_dual | tt 102, ss_hot 99, ss_cold 104, ff_cold 113 | 7.0 |
| hd3 (block benches, swing bench, model and overload study) | tt 97, ss_hot 94, ss_cold 104, ff_cold 110 | 6.8 |
| dac_step | tt 79, ss_hot 76, ss_cold 83, ff_cold 82 | 5.3 |
| clockgen_dual | tt 50, ss_hot 47, ss_cold 47, ff_cold 51 | 3.3 |
| ota_loop_dual | tt 38, ss_hot 30, ss_cold 51, ff_cold 47 | 2.8 |
| comparator | tt 36, ss_hot 34, ss_cold 35, ff_cold 36 | 2.3 |
| dual_power | tt 123 | 2.0 |
| startup | tt 25, ss_hot 22, ss_cold 25, ff_cold 29 | 1.7 |
| clockgen | tt 17, ss_hot 20, ss_cold 20, ff_cold 23 | 1.3 |
| settle | ss_hot 74 | 1.2 |
| ota_loop | tt 12, ss_hot 17, ss_cold 25, ff_cold 18 | 1.2 |
| power | tt 48 | 0.8 |
| sequencer (2,284 checks) | tt 46 | 0.8 |
| tone_buffer_loop | about 1 a corner | 0.1 |
| sequencer_reset | tt 2 | 0.0 |
| tone_taps (20 seeds, operating points) | under 1 a seed | 0.0 |
| all benches in the table | | 248.6 |

That whole `.ci/run`, in a clean clone beside `../shared` with an empty HOME and timed with `time`, took 58 min 17 s of wall time and 272.2 CPU-minutes (user 269 min 22 s and system 2 min 49 s) on this session's machine, and exited 0 (status captured): 445 tests passed, SIGNOFF OPEN for `signoff/iron_sieve.toml` with the one open item of `signoff/pending` (71 of 72 spec items passed, goals 2 of 2, faults 6 of 6), and SIGNOFF PASS for `signoff/sieve_bias.toml`, `signoff/sieve_clockgen.toml`, `signoff/sieve_comparator.toml` and `signoff/sieve_core.toml`. Every value that this run's five configurations wrote (their `values.csv`) appears, at the rounding printed, in the tables above, except three single seeds of `tone_harmonics_seeds` that the tables give as a range.

The last clean-clone CI run, on 6ac2c9f on 2026-12-26 (beside `../shared`, empty HOME, timed with `time`), took 69 min 22 s of wall time and 350.4 CPU-minutes (user 347 min 58 s and system 2 min 27 s; benches 329.9 by `make bench_times`) and exited 0 (status captured) with the verdicts above and 445 tests passed. 6ac2c9f differs from 43ff685 in two documents alone (the phase formula of the datasheet and of the design review), and each value of its five `values.csv` files was found in the tables above at a rounding of it, by a search of this file rather than row by row, except the single seeds of `tone_harmonics_seeds` that the tables give as a range. Its benches took 1.33 times those of the run on 43ff685 for the same netlists and decks; the two runs were not made side by side, so the ratio is read as the host's speed in that session. The table above stays on the run of 43ff685.

Two clean-clone CI runs came before it on the drawn blocks as they stand. The run on 231df4c took 60 min 36 s and 286.4 CPU-minutes (user 283 min 24 s and system 2 min 59 s; benches 263.3), and the run on 0ca2528 69 min 59 s and 317.5 CPU-minutes (user 314 min 12 s and system 3 min 16 s; benches 291.0); both exited 0 with the same verdicts (444 tests then), and their values appear in the tables above in the same way. 43ff685 differs from 231df4c in the layout scripts' shared channel sizes and pin checks, which draw the same geometry (the four flattened GDS files compared polygon by polygon, with their labels and cell names), in one test's deck and one new test, and in these documents; 231df4c differs from 0ca2528 in the documents, in the layout scripts' shared helpers, which draw the same geometry, in the line numbers of one fault's patch and in the label of one row's source. The drawing's work was run by three more clean-clone CI runs on states of it whose commits are not in the project's history (eb46e64, fb61391 and 9d1655b); their trees are not kept, and 0ca2528 differs from the last of them in the bias network's layout script, which now takes its devices from its schematic and draws the same geometry, and in that fault's patch (Design notes, Planted faults on the drawn blocks). The run on eb46e64 took 65 min 27 s and 322.6 CPU-minutes and exited 1, since two of the six planted faults were not caught: their patches changed schematics whose blocks the rows simulate from their layouts. The run on fb61391, with those patches mended, took 54 min 9 s and 255.0 CPU-minutes (benches 232.9) and exited 0 with the verdicts above; the run on 9d1655b, with two layout helpers that draw the same geometry, took 68 min 46 s and 308.8 CPU-minutes (benches 282.3) and exited 0 with the same verdicts. Those three runs read the same value of every row at every corner, as compared between them then. The benches of the runs on 0ca2528, 231df4c and 43ff685 took 1.25, 1.13 and 1.07 times those of the run on fb61391 for the same netlists, so the host's speed moves by that much between runs, and bench times compare only as ratios of runs made side by side.

The cost of the drawing was measured by such a pair: `signoff sim signoff/iron_sieve.toml tone --corner tt`, run at the same time on ee30318 (the core extracted, the comparator, the clock generator and the bias network from their schematics with their estimated wire loads) and on fb61391 (all four extracted), took 492 s and 574 s of ngspice analysis, 1.17 times, with the same residue-corrected reading as in the CI runs (-0.0087% and -0.0045%). The first runs of the long decks at tt with the blocks drawn, in `make numerics CORNERS=tt` beside a CI run, are in Design notes, Transient settings with the blocks drawn.

### Budget

| Item | CPU-minutes |
|---|---|
| This run, clean-clone CI (43ff685) | 272.2 |
| of which the seven long decks (tone, zero, agree_225, dual_tone, dual_crosscheck, dual_zero and the loopback), with bypass | 157.0 |
| the generator's deck at four corners | 22.5 |
| the three blocks drawn, at 1.17 times on the long decks | about 23 |
| the same netlists in the run on fb61391, at the host's speed then | 255.0 |
| the same netlists in the last clean-clone CI (6ac2c9f), at the host's speed on 2026-12-26 | 350.4 |
| the ceiling | about 200 |

The aim of CI is missed. The run took 272.2 CPU-minutes against the ceiling of about 200, and 58 minutes of wall time against about 30; the seven clean-clone runs of the drawn blocks took 255.0 to 350.4 CPU-minutes and 54 to 70 minutes (the last, on 6ac2c9f, 350.4 CPU-minutes and 69 minutes). On a machine of two cores it would take about 128 to 175 minutes at the speeds of these runs, past the 120 that CI is given, so such a machine would refuse it. Drawing the three blocks added about a sixth to the long decks, as the budget before them projected (13 to 26 CPU-minutes at that run's speed). Bypass and KLU are already taken in every long deck and in the generator's deck, and no transient setting measured here brings the long decks under the ceiling (Design notes, Run time of the long benches, and Transient settings with the blocks drawn). The levers left are fewer settling clocks before the period that each long deck reads, and one set of block benches serving both `hd3` and the generator's model reading (less than the 6.8 CPU-minutes of `hd3` in this run); none was tried, since each changes what a row reads.

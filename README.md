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

The figures below come from the whole `signoff run` of `signoff/iron_sieve.toml` and `signoff/sieve_core.toml` inside a clean-clone `.ci/run` on this machine, on 2026-12-24, on commit adaeaac, with the long decks under `option bypass=1`. The runs on 911f7c9, 49da5a7, 0e62fd1 and 13850f7, before the tone generator, gave the same figures for every judged row; of this run's figures, the rows of the single configuration's tone, 225 degree tone, zero, OTA margin, settling, start-up, power, third harmonic, model agreement and sequencer, and the dual settling, were compared with those runs and read the same, and the others were not compared one by one. The integrator core (`sieve_core`: chopper, DAC, OTA and the feedback capacitors) is simulated from its extracted layout in every row, and the bias network, the comparator and the clock generator from their schematics, with the sequencer in Icarus through d_cosim where it acts. Rows marked model come from the Python model, whose parameters are taken at each corner from block benches of the same netlists in the same run. The datasheet (iron-sieve sine-wave analyzer, in `doc/`) holds the same results with the model's parameters and the main curves.

### Single configuration

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 (`tone`) | within 5% | 0.30% | 0.30% | -1.10% | -1.10% | core extracted |
| The same with the boundary residues removed (`tone`) | within 0.9% | -0.009% | 0.032% | -0.001% | 0.040% | core extracted |
| Fundamental error at 225 degrees (`agree_225`) | within 5% | -1.18% | | | 0.81% | core extracted |
| The same with the boundary residues removed | within 0.9% | -0.005% | | | 0.028% | core extracted |
| I11 and I21 with zero input, M = 2 (`zero`) | within 4 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Share of ones of D over both zero windows (`zero`) | 40% to 60% | 50.00% | 50.00% | 50.00% | 50.00% | core extracted |
| I11 and I21 with zero input over 20 mismatch seeds (`offset_mc`) | within 4 counts | at most 2 | | | | model fed by transistor benches |
| OTA DC gain in integrator feedback (`ota_loop`) | at least 50 dB | 64.7 dB | 63.7 dB | 64.6 dB | 63.8 dB | core extracted |
| Differential phase margin, worse of phi1 and phi2 (`ota_loop`, also core_phase_margin) | at least 60 degrees | 80.6 | 86.5 | 82.3 | 76.9 | core extracted |
| Common-mode phase margin, CMFB capacitors held (`ota_loop`) | at least 60 degrees | 87.1 | 86.4 | 86.4 | 87.0 | core extracted |
| Integrator settling to 0.1% (`settle`) | at most 200 ns | | 124.5 ns | | | core extracted |
| Output common mode within 20 mV after a 5 us supply ramp (`startup`) | at most 20 us | 8.7 us | 7.8 us | 7.8 us | 7.8 us | core extracted |
| Analog supply power (`power`) | at most 0.55 mW | 0.085 mW | | | | core extracted |
| Third harmonic at -40 dBc over M = 256 (`hd3`) | within 10% | -0.73% | -0.73% | -0.73% | -0.73% | model |
| Third harmonic at -50 dBc over M = 512 (`hd3`, stretch) | within 10% | 1.44% | -1.86% | 1.44% | 1.44% | model |
| Model minus transistors, I11 and I21 of the 30 degree tone (`tone`) | within 3 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model and core extracted |
| The same with the boundary residues removed (`tone`, printed) | | -0.05, 0.04 | -0.10, 0.08 | -0.04, 0.08 | -0.12, 0.09 | model and core extracted |
| Model minus transistors at 225 degrees (`agree_225`) | within 3 counts | 0, 0 | | | 0, 0 | model and core extracted |
| Integrator step per bit against Cdac Vref / Cf (`dac_step`) | within 0.1% | -0.67% | -0.49% | -0.58% | -0.70% | core extracted |
| Comparator hysteresis (`comparator`) | within 0.5 mV | 0 | 0 | 0 | 0 | schematic |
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
| Fundamental error, 0.5 Vref at 30 degrees, M = 2, parallel mode (`dual_tone`; at tt the first window of `dual_crosscheck`) | within 5% | 0.30% | -1.10% | -1.10% | 0.30% | core extracted |
| The same with each modulator's boundary residues removed | within 0.9% | -0.022% | -0.005% | -0.027% | 0.053% | core extracted |
| Cross-check difference, I11 of I minus I11 of Q, and I21 of Q minus I21 of I (`dual_crosscheck`) | within 10 counts | 0, 0 | | | | core extracted |
| The same with the boundary residues removed (printed) | | 0.006, -0.008 | | | | core extracted |
| Cross-check mean, fundamental error (printed) | | 0.30%, -0.026% corrected | | | | core extracted |
| I11 of I and I21 of Q with zero input, parallel mode (`dual_zero`) | within 4 counts | | | | 0, 0 | core extracted |
| Share of ones of DI and DQ over the zero window (`dual_zero`) | 40% to 60% | | | | 50.00%, 50.00% | core extracted |
| Analog supply power (`dual_power`) | at most 0.55 mW (goal 0.2 mW) | 0.141 mW | | | | core extracted |
| Gain of Q over I, less one, over 20 mismatch seeds (`dual_gain`) | within 1% | -0.211% to 0.210% | | | | cores extracted |
| Cross-check mean against a modulator of the mean gain, same seeds (`dual_gain`) | within 0.1% | -0.0118% to 0.0117% | | | | model with the extracted gains |
| Tone 0.1% off the 144th of the clock, M = 64, parallel mode (`hd3`) | within 5% | -0.81% | -0.81% | -0.81% | -0.82% | model |
| The same, time-shared mode (`hd3`, printed) | | -20.5% | -20.5% | -20.5% | -20.5% | model |
| Non-overlap gap with modulator Q's clock generator on CLK (`clockgen_dual`) | 2 ns to 25 ns | 6.07 ns | 10.24 ns | 10.54 ns | 3.61 ns | schematic |
| CHOP after the delayed phi1, the same load (`clockgen_dual`) | at least 1 ns | 6.57 ns | 11.00 ns | 11.26 ns | 3.95 ns | schematic |
| Settling to 0.1% with modulator Q on the bias lines (`settle_dual`) | at most 200 ns | 91.2 ns | 124.6 ns | 111.7 ns | 70.8 ns | core extracted |
| OTA DC gain with a second core on the bias network (`ota_loop_dual`) | at least 50 dB | 64.7 dB | 63.7 dB | 64.6 dB | 63.8 dB | core extracted |
| Differential phase margin, the same load (`ota_loop_dual`) | at least 60 degrees | 80.6 | 86.6 | 82.3 | 76.9 | core extracted |
| Common-mode phase margin, the same load (`ota_loop_dual`) | at least 60 degrees | 87.4 | 86.7 | 86.7 | 87.4 | core extracted |

### Tone generator

The on-chip tone generator `sieve_tone` (a string of 394 identical res_high_po units, binary tap trees, code latches transparent in phi2 and two unity-gain buffers) sits beside the analyzer and is driven by the sequencer from the same clock, with its loopback setting on. Its own figures are schematic, from the same CI run; the loopback runs the analyzer with its core extracted on the generator's schematic.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Amplitude of the 144 samples against 0.5 Vref (`tone_generator`) | within 0.5% | -0.024% | 0.072% | -0.014% | -0.054% | schematic |
| Worst of harmonics 2 to 7 (`tone_generator`) | at most -60 dBc (goal -70) | -75.2 dBc | -74.9 dBc | -74.4 dBc | -75.4 dBc | schematic |
| Worst of harmonics 2 to 7 over 20 seeds (`tone_taps`) | at most -60 dBc | -77.8 to -65.4 dBc | | | | schematic, tap operating points |
| Settling margin before phi1 ends, 0.1% of A (`tone_generator`) | at least 0 ns | 125.5 ns | 93.4 ns | 162.5 ns | 168.5 ns | schematic |
| Buffer phase margin with its load (`tone_buffer_loop`) | at least 60 degrees | 88.3 | 93.6 | 89.1 | 84.9 | schematic |
| Generator supply current, on (`tone_generator`) | at most 30 uA at tt | 26.7 uA | 25.6 uA | 25.7 uA | 28.2 uA | schematic |
| Supply and reference current, ENT low (`tone_generator`) | below 1 uA | 0.012 uA | 0.025 uA | 0.010 uA | 0.013 uA | schematic |
| Loopback on transistors, fundamental against the designed 0.4999 Vref, M = 2 (`loopback`) | within 5% | 1.88% (0.006% without the boundary residues) | | | | core extracted, generator schematic |
| Loopback, worst of H2 to H4 read at M = 512 (`tone_generator`) | at most -50 dBc | -67.7 dBc | -70.9 dBc | -69.9 dBc | -70.9 dBc | model with the corner's levels |

The run of `signoff/iron_sieve.toml` ended in SIGNOFF OPEN with one open item, the step per bit, which misses its limit at every corner and stands in `signoff/pending` after three attempts, whose records the row carries as out of reach. The six planted faults (the DAC switches on D alone, the stored signatures left out of reset, the pmos cascode-gate pair with its source on the rail, the two counters' words swapped in the cross-check's second window, the overload flags not cleared by an accepted start, and the tone string's taps of levels +3 and -3 crossed) were each caught. The overload flag was set at 0.9 Vref on transistors in the run recorded in `doc/overload.rst` (`make overload_09`). `signoff/sieve_core.toml` ended in SIGNOFF PASS: the drawn core is 325 um by 86 um and passes DRC, LVS and extraction. 
The tone at ss_hot reads 0.30% (I21 = -68) in this run, where the previous release's README gave -1.10% (I21 = -64), and its residue-corrected error moved from 0.044% to 0.049%. The decks now read the signatures by readout address after done, and the co-simulation's bridges change at other moments, so the transistor run takes other timepoints. A state within a fraction of a count of the comparator's threshold at a window boundary then falls the other way, which moves a signature by whole counts while the corrected figure stays put. The model agreement reads 0 counts at every corner in both runs.

The sequencer goes through the stock OpenROAD flow for sky130hd in the bench `sequencer_flow`, from synthesis to a routed and filled layout with its GDS. The flow repairs timing at a slow and a fast Liberty view of the kit together, and the slack is read afterwards from the final layout with the flow's one OpenRCX extraction at both views and a 5% derate on early and late delays. The kit has no view at 125 C or 1.98 V, so `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95` stand in. Violations add the detailed router's remaining errors, the nets that break the antenna rule and the markers of the flow's KLayout DRC. The flow's LVS step is not run. The clock is the 868.06 ns period of CLK, and every register takes its falling edge. Inputs and outputs are given 20% of the period, counted from the mean arrival of the clock tree, with a minimum of 0 ns, and the hold slack includes the removal check of rst_n.

Outside CI, `make crossings` ran the blocks' shortest benches at four crossings of the specification's ranges on the schematic; only the step per bit missed there, and every figure is in `doc/crossings.rst`. `make zero_mismatch` records the transistor `zero` bench beside the model at two of the same seeds in `doc/zero_mismatch.rst`.

![The drawn integrator core](doc/plots/sieve_core_layout.png)

## Use

On a fresh machine with the tools below, in a clone of this repository:

```
make tone           # the analyzer on the 0.5 Vref tone at tt: signatures, amplitude and phase
make tone_string    # the tone string's unit count and cells/sieve_tone_string.spice
make check          # the Python and Icarus tests, then signoff run on every configuration
make layout         # build/gds/sieve_core.gds from layout/sieve_core.py
make plots          # the datasheet's curves (hd3, ota_loop and tone_generator at tt) and the layout picture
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
| `layout/` | the gdstk script of the integrator core (capacitor array, transistors, channel) and its picture |
| `crossings/` | the configuration of the crossing corners, outside `signoff/`, and the script of `make crossings` |
| `overload/` | the configuration and deck of the transistor run at 0.9 Vref (`make overload_09`), outside `signoff/` |
| `numerics/` | the comparison of the long decks' transient settings (`make numerics`) and the table of each bench's CPU time (`make bench_times`) |
| `model/` | the modulator model with its leak, settling, offsets and noise, the signature arithmetic, the modes of the dual configuration, the block benches that feed it, the overload flag's rule and study, the tone generator's levels, harmonics and settling and the loopback on its levels, and the commands of the benches `tone`, `agree_225`, `hd3` (with the overload study), `offset_mc`, `dual_gain` and `tone_generator` |
| `signoff/` | the configurations of the analyzer and of the drawn core, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | datasheet, design review, design notes, the sequencer's reference and the overload flag's reference |

## Run times

Each bench's own CPU time in the clean-clone CI run of commit adaeaac on 2026-12-24, read from the run folders by `make bench_times`: a deck's ngspice `rusage time` (its analyses) and a command bench's printed CPU time of itself and every simulator it waited for. The long decks run with `option bypass=1`; the generator's deck runs without it and with a 5 ns step limit, so the 0.4 mV band of its settling row is resolved. The checks that `signoff` makes itself (the core's extraction, LVS and DRC) and the planted faults are not in the table.

| Bench | Runs (CPU seconds) | CPU-minutes |
|---|---|---|
| tone_generator (170 clocks of the generator alone, then the block benches and the model's loopback reading) | tt 609, ss_hot 621, ss_cold 608, ff_cold 612 | 40.8 |
| tone (block benches, then 594 clocks) | tt 559, ss_hot 531, ss_cold 599, ff_cold 597 | 38.1 |
| zero (594 clocks) | tt 522, ss_hot 482, ss_cold 555, ff_cold 556 | 35.3 |
| dual_tone (parallel, two modulators) | ss_hot 636, ss_cold 741, ff_cold 729 | 35.1 |
| loopback (594 clocks, the analyzer and the generator) | tt 1559 | 26.0 |
| dual_crosscheck (594 clocks, two modulators) | tt 1271 | 21.2 |
| agree_225 (block benches, then 594 clocks) | tt 588, ff_cold 630 | 20.3 |
| sequencer_flow (two threads) | 970 | 16.2 |
| dual_zero (parallel, two modulators) | ff_cold 713 | 11.9 |
| dual_gain (20 seeds) | 28 to 38 a seed | 10.7 |
| offset_mc (20 seeds) | 21 to 23 a seed | 7.3 |
| settle_dual | tt 109, ss_hot 104, ss_cold 114, ff_cold 112 | 7.3 |
| hd3 (block benches, swing bench, model and overload study) | tt 95, ss_hot 94, ss_cold 98, ff_cold 112 | 6.7 |
| dac_step | tt 81, ss_hot 79, ss_cold 80, ff_cold 81 | 5.3 |
| ota_loop_dual | tt 48, ss_hot 28, ss_cold 78, ff_cold 84 | 4.0 |
| clockgen_dual | tt 48, ss_hot 45, ss_cold 43, ff_cold 44 | 3.0 |
| dual_power | tt 164 | 2.7 |
| startup | tt 24, ss_hot 22, ss_cold 25, ff_cold 37 | 1.8 |
| comparator | tt 23, ss_hot 23, ss_cold 26, ff_cold 23 | 1.6 |
| settle | ss_hot 83 | 1.4 |
| ota_loop | tt 33, ss_hot 10, ss_cold 18, ff_cold 18 | 1.3 |
| clockgen | tt 17, ss_hot 19, ss_cold 19, ff_cold 21 | 1.3 |
| sequencer (2,284 checks) | 66 | 1.1 |
| power | tt 51 | 0.9 |
| tone_buffer_loop | about 1 a corner | 0.1 |
| sequencer_reset | 3 | 0.1 |
| tone_taps (20 seeds, operating points) | under 1 a seed | 0.0 |
| all benches in the table | | 301.3 |

That whole `.ci/run`, in a clean clone beside `../shared` with an empty HOME and timed with `time`, took 66 min 51 s of wall time and 315.6 CPU-minutes (user 312 min 52 s and system 2 min 43 s) on this session's machine, and exited 0 (status captured): 426 tests passed, SIGNOFF OPEN for `signoff/iron_sieve.toml` with the one open item of `signoff/pending` (71 of 72 spec items passed, both goals met), all six planted faults caught, and SIGNOFF PASS for `signoff/sieve_core.toml`. The loopback deck ran last of the benches and set the wall time: it started about 33 minutes into the run and took 26 CPU-minutes, most of them alone on the machine. An earlier start of the same run on 049465b was stopped after a minute, to take a shared helper into the tone string's script before the run that counts.

A second clean-clone `.ci/run` of the same kind, on ee30318 (which differs from adaeaac in a comment of the generator's deck, the design notes and the tone string script's arithmetic, now taken from the model, with the same printed figures and the same netlist), took 51 min 32 s of wall time and 264.5 CPU-minutes (user 262 min 17 s and system 2 min 11 s), and exited 0 (status captured): 426 tests passed, SIGNOFF OPEN for `signoff/iron_sieve.toml` with the same one open item (71 of 72 spec items, goals 2 of 2, faults 6 of 6) and SIGNOFF PASS for `signoff/sieve_core.toml`. The tone generator's rows read the values above. Its benches took 254.0 CPU-minutes in all (the generator 30.0, the loopback 16.8, the tone 41.9, the zero 39.1); the host's speed moved between the two runs by bench (the loopback 0.65 times, the tone 1.10 times), so the two compare only as these ratios. Both runs are over the ceiling of about 200 CPU-minutes, and on two cores this one would take about 132 minutes, past 120.

The analyzer's own benches ran at about the speed of the clean-clone run on 49da5a7 (the six long decks of that run took 161.9 CPU-minutes here against 154.7 there, 1.05 times), so the comparison with that run is of the work. The tone generator added 67.0 CPU-minutes of benches (the generator's four corners 40.8, the loopback 26.0 and the rest 0.2) and the sequencer's bench a few seconds; the whole run grew from 235.5 to 315.6 CPU-minutes, 1.34 times.

### Budget

| Item | CPU-minutes |
|---|---|
| Clean-clone CI before the generator (49da5a7, this machine) | 235.5 |
| This run, clean-clone CI (adaeaac, this machine) | 315.6 |
| of which the six long decks of the analyzer, with bypass | 161.9 |
| the generator's benches at four corners | 40.8 |
| the loopback deck at tt | 26.0 |
| three more blocks extracted, 7% to 14% of the long decks and the loopback (8% to 15% each) | 13 to 26 (45 to 85) |
| projection after the drawn blocks | about 329 to 342 (up to 401) |

The aim of CI is missed. The run took 315.6 CPU-minutes against the ceiling of about 200, and 67 minutes of wall time against about 30. On a machine of two cores at this speed it would take about 158 minutes, past the 120 that CI is given, so such a machine would refuse it. Bypass is already taken in every long deck, and no transient setting measured here brings the long decks under the ceiling (Design notes, Run time of the long benches); the same holds with the generator's decks added. The generator's own deck is the next largest item: 170 clocks of 237 MOSFETs and 394 resistors at a 5 ns step limit, and the block benches that the model's loopback reading needs at each corner. Those block benches repeat what `hd3` already simulates at the same corner, so a bench that served both from one set of block runs would save less than the whole of `hd3` (6.7 CPU-minutes); this was not done. Fewer settling clocks before the period that is read, and bypass with a check that the settling row holds, are the other levers, and neither was tried.

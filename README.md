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

The figures below come from the whole `signoff run` of `signoff/iron_sieve.toml` and `signoff/sieve_core.toml` inside a clean-clone `.ci/run` on this machine, on 2026-12-24, on commit 49da5a7, with the long decks under `option bypass=1`. An earlier run on 911f7c9 and later runs on 0e62fd1 and 13850f7 gave the same figures for every judged row. The integrator core (`sieve_core`: chopper, DAC, OTA and the feedback capacitors) is simulated from its extracted layout in every row, and the bias network, the comparator and the clock generator from their schematics, with the sequencer in Icarus through d_cosim where it acts. Rows marked model come from the Python model, whose parameters are taken at each corner from block benches of the same netlists in the same run. The datasheet (iron-sieve sine-wave analyzer, in `doc/`) holds the same results with the model's parameters and the main curves.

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

The on-chip tone generator `sieve_tone` (a string of 394 identical res_high_po units, binary tap trees, code latches transparent in phi2 and two unity-gain buffers) sits beside the analyzer and is driven by the sequencer from the same clock. Its figures below are schematic, from `signoff sim` of its benches in this session (tt and ss_hot of `tone_generator`, `tone_taps` at 20 seeds, `tone_buffer_loop` at every corner) and from plain ngspice runs of the same `tone_generator` deck at ss_cold and ff_cold; the CI run's figures follow in the run-times paragraph below.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Amplitude of the 144 samples against 0.5 Vref (`tone_generator`) | within 0.5% | -0.024% | 0.072% | -0.01% | -0.05% | schematic |
| Worst of harmonics 2 to 7 (`tone_generator`) | at most -60 dBc (goal -70) | -75.2 dBc | -74.9 dBc | -74.4 dBc | -75.4 dBc | schematic |
| Worst of harmonics 2 to 7 over 20 seeds (`tone_taps`) | at most -60 dBc | -65.4 dBc | | | | schematic, tap operating points |
| Settling margin before phi1 ends, 0.1% of A (`tone_generator`) | at least 0 ns | 125.5 ns | 93.4 ns | 163 ns | 170 ns | schematic |
| Buffer phase margin with its load (`tone_buffer_loop`) | at least 60 degrees | 88.3 | 93.6 | 89.1 | 84.9 | schematic |
| Generator supply current, on (`tone_generator`) | at most 30 uA at tt | 26.7 uA | 25.6 uA | 25.7 uA | 28.1 uA | schematic |
| Supply and reference current, ENT low (`tone_generator`) | below 1 uA | 0.012 uA | 0.025 uA | 0.010 uA | 0.013 uA | schematic |
| Loopback on transistors, fundamental against the designed 0.4999 Vref, M = 2 (`loopback`) | within 5% | 1.88% (0.006% without the boundary residues) | | | | core extracted, generator schematic |
| Loopback, worst of H2 to H4 read at M = 512 (`tone_generator`) | at most -50 dBc | -67.7 dBc | -70.9 dBc | | | model with the corner's levels |

The run of `signoff/iron_sieve.toml` ended in SIGNOFF OPEN with one open item, the step per bit, which misses its limit at every corner and stands in `signoff/pending` after three attempts, whose records the row carries as out of reach. The five planted faults (the DAC switches on D alone, the stored signatures left out of reset, the pmos cascode-gate pair with its source on the rail, the two counters' words swapped in the cross-check's second window, and the overload flags not cleared by an accepted start) were each caught. The overload flag was set at 0.9 Vref on transistors in the run recorded in `doc/overload.rst` (`make overload_09`). `signoff/sieve_core.toml` ended in SIGNOFF PASS: the drawn core is 325 um by 86 um and passes DRC, LVS and extraction. 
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

Each bench's own CPU time in the clean-clone CI run of commit 49da5a7 on 2026-12-24, read from the run folders as `make bench_times` reads them: a deck's ngspice `rusage time` (its analyses) and a command bench's printed CPU time of itself and every simulator it waited for. The long decks run with `option bypass=1`. The sequencer's two Icarus benches printed no CPU time in that run and are left out (about 1.5 CPU-minutes together); they print it through `numerics/timed.py` from the next commit on, so `make bench_times` reads a whole run, and so are the checks that `signoff` makes itself (the core's extraction, LVS and DRC) and the planted faults.

| Bench | Runs (CPU seconds) | CPU-minutes |
|---|---|---|
| tone (block benches, then 594 clocks) | tt 541, ss_hot 520, ss_cold 566, ff_cold 575 | 36.7 |
| zero (594 clocks) | tt 485, ss_hot 459, ss_cold 524, ff_cold 519 | 33.1 |
| dual_tone (parallel, two modulators) | ss_hot 604, ss_cold 675, ff_cold 699 | 33.0 |
| dual_crosscheck (594 clocks, two modulators) | tt 1322 | 22.0 |
| agree_225 (block benches, then 594 clocks) | tt 529, ff_cold 581 | 18.5 |
| sequencer_flow (two threads) | 921 | 15.4 |
| dual_zero (parallel, two modulators) | ff_cold 682 | 11.4 |
| dual_gain (20 seeds) | 27 to 33 a seed | 10.0 |
| offset_mc (20 seeds) | 21 to 25 a seed | 7.4 |
| settle_dual | tt 99, ss_hot 95, ss_cold 102, ff_cold 107 | 6.7 |
| hd3 (block benches, swing bench, model and overload study) | tt 88, ss_hot 87, ss_cold 90, ff_cold 102 | 6.1 |
| dac_step | tt 69, ss_hot 69, ss_cold 70, ff_cold 73 | 4.7 |
| ota_loop_dual | tt 44, ss_hot 27, ss_cold 79, ff_cold 86 | 3.9 |
| clockgen_dual | tt 43, ss_hot 43, ss_cold 39, ff_cold 42 | 2.8 |
| dual_power | tt 154 | 2.6 |
| startup | tt 23, ss_hot 20, ss_cold 24, ff_cold 34 | 1.7 |
| comparator | tt 22, ss_hot 23, ss_cold 20, ff_cold 21 | 1.4 |
| settle | ss_hot 74 | 1.2 |
| clockgen | tt 16, ss_hot 18, ss_cold 17, ff_cold 18 | 1.2 |
| ota_loop | tt 29, ss_hot 9, ss_cold 16, ff_cold 16 | 1.2 |
| power | tt 47 | 0.8 |
| all benches in the table | | 221.7 |

That whole `.ci/run`, in a clean clone with an empty HOME and timed with `time`, took 49 min 19 s of wall time and 235.5 CPU-minutes (user 233 min 25 s and system 2 min 6 s) on this session's machine, and exited 0: SIGNOFF OPEN for `signoff/iron_sieve.toml` with the open item of `signoff/pending` alone, all five planted faults caught, and SIGNOFF PASS for `signoff/sieve_core.toml`. Two earlier clean-clone runs that day (911f7c9, 50 min 1 s and 257.0 CPU-minutes, and b6d1be0) exited 1, because the planted fault `pmos_cascode_gate_on_rail` stopped `hd3` before it printed its figures (design notes, Overload study inside the hd3 bench). After 49da5a7 the overload flags were folded into the loop that writes their words, with the same logic; on that netlist the flow's detailed router did not finish inside the bench's 20 minutes, and the clean-clone run on d65254a exited 1 (Design notes, Detailed routing of the sequencer with the flags in the word loop). The flags went back to their own loop, so the sequencer is again that of 49da5a7, and the flow bench's time-out became 30 minutes.

Two later clean-clone `.ci/run`s of the same kind that day on the same machine, with the same decks and settings, ran slower: on 0e62fd1, 59 min 13 s of wall time and 287.3 CPU-minutes (user 284 min 33 s and system 2 min 47 s), and on 13850f7, whose product files are those of 0e62fd1, 70 min 3 s and 357.0 CPU-minutes (user 353 min 22 s and system 3 min 39 s). The run on 13850f7 exited 0 (status captured), and the log of the run on 0e62fd1 holds no SIGNOFF FAIL or make error line, so it exits 0 by the script's last lines. Each ended in SIGNOFF OPEN for `signoff/iron_sieve.toml` with the two open items of `signoff/pending` (62 of 63 spec items passed), 5 of 5 planted faults caught, SIGNOFF PASS for `signoff/sieve_core.toml` and 395 tests passed, and every judged row read the value in the tables above. Against the run on 49da5a7 the long decks took 191.4 and then 237.4 CPU-minutes for 154.7 (1.24 and 1.53 times), the flow 1112 s and 1322 s for 921 s, and the whole run 1.22 and 1.52 times, so the host, not the work, changed; the table and the budget stay those of 49da5a7, and the runs compare only as these ratios.

### Budget

| Item | CPU-minutes |
|---|---|
| Previous release, clean-clone CI (06bae9d, another machine) | 215 |
| This run, clean-clone CI (49da5a7, this machine) | 235.5 |
| of which the six long decks, with bypass | 154.7 |
| the same decks as built on this machine, at the measured 0.72 | about 215 |
| saving of bypass on this machine | about 60 |
| loopback of the tone generator, one tone deck at one corner (four corners) | about 9 (37) |
| three more blocks extracted, 7% to 14% of the long decks in all (8% to 15% each) | 11 to 22 (40 to 81) |
| projection | about 256 to 295 (up to 354) |

The two releases' figures do not compare directly. The previous release's table gave wall time under an eight-way load on another machine (157.8 minutes summed over the six long decks, against 154.7 CPU-minutes here with bypass), and this session's own runs as built, made six at a time beside each other, took 858 s to 2181 s of CPU time a deck and corner, more than either. The rest of this run also grew: the sequencer's testbench now makes 2,026 checks where it made 396, which lengthens its bench, its test and the planted faults that run it (404 s for the five faults against 132 s), and `hd3` runs the swing bench and the overload study. Measured side by side in one session, bypass took the long decks to 0.72 of their CPU time (0.62 to 0.83 by deck and corner), and it was the only setting that held every residue-corrected figure at every corner (Design notes, Run time of the long benches). The aim of two thirds a long deck was reached by 3 of the 14 runs, and the aims of CI were missed: 235.5 CPU-minutes against 170 (and over the ceiling of about 200), and 49 minutes of wall time against about 30, of which the long dual benches, which `signoff run` starts about 20 minutes in, take the last 25. On a machine of two cores at this speed the run would take about 118 minutes, at the edge of the 120 that CI is given, and at the speed of the later runs (287.3 and 357.0 CPU-minutes) at least 144 and 179 minutes, past it. The projection passes 200 CPU-minutes in every case. The next lever that the profile points to is the count of timepoints at the clock edges, which `xtrtol` 2 cuts by a quarter (0.74 of the CPU time alone, 0.69 with bypass, over the 14 runs) but which fails at ss_cold until the comparator's regeneration is held to a fine step; it is named in the design notes and was not tried.

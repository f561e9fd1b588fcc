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

The figures below come from the whole `signoff run` of `signoff/iron_sieve.toml` and `signoff/sieve_core.toml` inside a clean-clone `.ci/run` on this machine, on 2026-12-24, on commit 540b74f. The integrator core (`sieve_core`: chopper, DAC, OTA and the feedback capacitors) is simulated from its extracted layout in every row, and the bias network, the comparator and the clock generator from their schematics, with the sequencer in Icarus through d_cosim where it acts. Rows marked model come from the Python model, whose parameters are taken at each corner from block benches of the same netlists in the same run. The datasheet (`doc/datasheet.rst`) holds the same results with the model's parameters and the main curves.

### Single configuration

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 (`tone`) | within 5% | 0.30% | 0.30% | 0.30% | -1.10% | core extracted |
| The same with the boundary residues removed (`tone`) | within 0.9% | -0.021% | 0.049% | 0.024% | 0.009% | core extracted |
| Fundamental error at 225 degrees (`agree_225`) | within 5% | -1.18% | | | 0.81% | core extracted |
| The same with the boundary residues removed | within 0.9% | -0.024% | | | 0.002% | core extracted |
| I11 and I21 with zero input, M = 2 (`zero`) | within 4 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Share of ones of D over both zero windows (`zero`) | 40% to 60% | 50.00% | 49.99% | 50.00% | 50.00% | core extracted |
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
| The same with the boundary residues removed (`tone`, printed) | | -0.04, 0.03 | -0.13, 0.08 | -0.09, 0.05 | -0.08, 0.07 | model and core extracted |
| Model minus transistors at 225 degrees (`agree_225`) | within 3 counts | 0, 0 | | | 0, 0 | model and core extracted |
| Integrator step per bit against Cdac Vref / Cf (`dac_step`) | within 0.1% | -0.67% | -0.49% | -0.58% | -0.70% | core extracted |
| Comparator hysteresis (`comparator`) | within 0.5 mV | 0 | 0 | 0 | 0 | schematic |
| Sequencer bench against the model's signatures, every mode (`sequencer`) | 0 failures | 0 of 396 checks | | | | RTL |
| Unknown outputs after reset (`sequencer_reset`) | 0 | 0 | | | | RTL |
| Routing, antenna and DRC violations of the stock flow (`sequencer_flow`) | 0 | 0 | | | | OpenROAD |
| Setup and hold slack, slow view, 5% derate (`sequencer_flow`) | at least 0 ns | 680.30 ns, 0.324 ns | | | | OpenROAD |
| Setup and hold slack, fast view, 5% derate (`sequencer_flow`) | at least 0 ns | 690.02 ns, 0.094 ns | | | | OpenROAD |

### Dual configuration

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref at 30 degrees, M = 2, parallel mode (`dual_tone`; at tt the first window of `dual_crosscheck`) | within 5% | 0.30% | -1.10% | 0.30% | -1.10% | core extracted |
| The same with each modulator's boundary residues removed | within 0.9% | -0.033% | 0.012% | -0.002% | 0.017% | core extracted |
| Cross-check difference, I11 of I minus I11 of Q, and I21 of Q minus I21 of I (`dual_crosscheck`) | within 10 counts | 0, 0 | | | | core extracted |
| The same with the boundary residues removed (printed) | | 0.002, -0.002 | | | | core extracted |
| Cross-check mean, fundamental error (printed) | | 0.30%, -0.034% corrected | | | | core extracted |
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

The run of `signoff/iron_sieve.toml` ended in SIGNOFF OPEN with one open item, the step per bit, which misses its limit at every corner and stands in `signoff/pending` after three attempts, whose records the row carries as out of reach. The four planted faults (the DAC switches on D alone, the stored signatures left out of reset, the pmos cascode-gate pair with its source on the rail, and the two counters' words swapped in the cross-check's second window) were each caught. `signoff/sieve_core.toml` ended in SIGNOFF PASS: the drawn core is 325 um by 86 um and passes DRC, LVS and extraction. The tone generator of the specification's later work is not built and stands in `signoff/pending`.

The tone at ss_hot reads 0.30% (I21 = -68) in this run, where the previous release's README gave -1.10% (I21 = -64), and its residue-corrected error moved from 0.044% to 0.049%. The decks now read the signatures by readout address after done, and the co-simulation's bridges change at other moments, so the transistor run takes other timepoints. A state within a fraction of a count of the comparator's threshold at a window boundary then falls the other way, which moves a signature by whole counts while the corrected figure stays put. The model agreement reads 0 counts at every corner in both runs.

The sequencer goes through the stock OpenROAD flow for sky130hd in the bench `sequencer_flow`, from synthesis to a routed and filled layout with its GDS. The flow repairs timing at a slow and a fast Liberty view of the kit together, and the slack is read afterwards from the final layout with the flow's one OpenRCX extraction at both views and a 5% derate on early and late delays. The kit has no view at 125 C or 1.98 V, so `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95` stand in. Violations add the detailed router's remaining errors, the nets that break the antenna rule and the markers of the flow's KLayout DRC. The flow's LVS step is not run. The clock is the 868.06 ns period of CLK, and every register takes its falling edge. Inputs and outputs are given 20% of the period, counted from the mean arrival of the clock tree, with a minimum of 0 ns, and the hold slack includes the removal check of rst_n.

Outside CI, `make crossings` ran the blocks' shortest benches at four crossings of the specification's ranges on the schematic; only the step per bit missed there, and every figure is in `doc/crossings.rst`. `make zero_mismatch` records the transistor `zero` bench beside the model at two of the same seeds in `doc/zero_mismatch.rst`.

![The drawn integrator core](doc/plots/sieve_core_layout.png)

## Use

On a fresh machine with the tools below, in a clone of this repository:

```
make tone           # the analyzer on the 0.5 Vref tone at tt: signatures, amplitude and phase
make check          # the Python and Icarus tests, then signoff run on every configuration
make layout         # build/gds/sieve_core.gds from layout/sieve_core.py
make plots          # the datasheet's curves (hd3 and ota_loop at tt) and the layout picture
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
| `cells/` | one SPICE subcircuit a block, sized from the tables, the modulator `sieve_modulator` (core, comparator, clock generator), and the tops `sieve_analyzer` and `sieve_analyzer_dual` included by the benches |
| `sizing/` | gm/ID, Ron and gate delay tables generated with ngspice, and their look-ups |
| `rtl/` | the sequencer, its d_cosim wrapper, its self-checking testbench and its reset test |
| `benches/` | plain ngspice decks, one a bench, for both configurations, and the post-processing of the tone runs |
| `flow/` | the OpenROAD configuration, constraints and script of the sequencer, and the reading of its reports |
| `layout/` | the gdstk script of the integrator core (capacitor array, transistors, channel) and its picture |
| `crossings/` | the configuration of the crossing corners, outside `signoff/`, and the script of `make crossings` |
| `overload/` | the configuration and deck of the transistor run at 0.9 Vref (`make overload_09`), outside `signoff/` |
| `numerics/` | the comparison of the long decks' transient settings (`make numerics`) and the table of each bench's CPU time (`make bench_times`) |
| `model/` | the modulator model with its leak, settling, offsets and noise, the signature arithmetic, the modes of the dual configuration, the block benches that feed it, the overload flag's rule and study, and the commands of the benches `tone`, `agree_225`, `hd3` (with the overload study), `offset_mc` and `dual_gain` |
| `signoff/` | the configurations of the analyzer and of the drawn core, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | datasheet, design review, design notes, the sequencer's reference and the overload flag's reference |

## Run times

Wall time of each run, read from the run folders of the clean-clone CI run above, with up to eight runs at a time on eight cores and the extracted core. Each ngspice run has one thread, so a run's wall time is close to its CPU time; the OpenROAD flow runs two threads.

| Bench | tt | ss_hot | ss_cold | ff_cold | CPU-minutes |
|---|---|---|---|---|---|
| tone (block benches, then 594 clocks) | 614 s | 576 s | 661 s | 650 s | 41.7 |
| zero (594 clocks) | 536 s | 513 s | 608 s | 595 s | 37.5 |
| agree_225 (block benches, then 594 clocks) | 621 s | | | 668 s | 21.5 |
| dual_tone (parallel, 304 clocks, two modulators) | | 519 s | 603 s | 606 s | 28.8 |
| dual_crosscheck (594 clocks, two modulators) | 1106 s | | | | 18.4 |
| dual_zero (parallel, 304 clocks, two modulators) | | | | 596 s | 9.9 |
| hd3 (block benches, then the model) | 57 s | 55 s | 57 s | 59 s | 3.8 |
| offset_mc (20 seeds) | 437 s in all | | | | 7.3 |
| dual_gain (20 seeds) | 547 s in all | | | | 9.1 |
| settle (two runs, reltol 1e-5 and 5e-6) | | 71 s | | | 1.2 |
| settle_dual (one run) | 102 s | 98 s | 109 s | 109 s | 7.0 |
| dac_step (two runs) | 65 s | 64 s | 69 s | 71 s | 4.5 |
| ota_loop | 32 s | 13 s | 21 s | 22 s | 1.5 |
| ota_loop_dual | 58 s | 33 s | 78 s | 77 s | 4.1 |
| clockgen | 16 s | 16 s | 15 s | 16 s | 1.1 |
| clockgen_dual | 43 s | 42 s | 39 s | 40 s | 2.7 |
| comparator | 22 s | 22 s | 21 s | 23 s | 1.5 |
| startup | 24 s | 20 s | 25 s | 34 s | 1.7 |
| power and dual_power (40 clocks) | 46 s and 118 s | | | | 2.7 |
| sequencer_flow (two threads) | 555 s | | | | about 18 |
| sequencer and sequencer_reset | 23 s | | | | 0.4 |

The whole of `.ci/run` in a clean clone with an empty HOME, on commit 540b74f, took 41 min 4 s of wall time and 224.6 min of CPU time (user 13,336 s and system 139 s) on this machine, with the sizing tables, the layout, the tests, the OpenROAD flow, both configurations and the planted faults (132 s), and ended in SIGNOFF OPEN for `signoff/iron_sieve.toml` and SIGNOFF PASS for `signoff/sieve_core.toml`. It was run again, whole, on commit 046fa00, which changes only documents and one reason text: exit 0 with the same figures, in 37 min 24 s of wall time and 202.3 min of CPU time, on a machine that carried less other load. Both runs overrun the aims of CI, about 200 CPU-minutes and about 30 minutes of wall time on eight cores. Of this, the dual configuration's benches take about 82 CPU-minutes (the three long dual benches 57, the dual-load benches 14, `dual_gain` 9 and `dual_power` 2). The tone is simulated once a corner now that `tone` prints the model's agreement, where the previous release's `agree` bench took about 44 CPU-minutes to simulate it again. The wall time is set by the order in which `signoff run` takes the rows: the locked rows come first, so the long dual benches start about 20 minutes into the run, and `dual_crosscheck` alone takes 18 minutes after that. On a machine of two cores the same work would take about 112 minutes at this speed, and on one that also runs twice as slow it would pass the 120 minutes that CI is given.

The long decks were not made faster. Their time goes to device evaluation (70% of the tone's analysis) over 476 timepoints a clock, of which 27% are rejected, while the co-simulation's events are few. ngspice holds trtol at 1 in decks with XSPICE devices, and the only setting that cut the tone's time (`xtrtol` 2, a ratio of 0.76 in one session) moved the integrator state by up to 0.06 of a DAC step, so it was not taken (`doc/design_notes.rst`, Run time of the long benches). The long decks use the KLU solver, which took `tone` at tt from 588 s to 469 s of CPU time in the previous release (a ratio of 0.80, measured side by side in one session).

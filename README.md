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

The figures below come from one whole `signoff run signoff/iron_sieve.toml` on this machine, on 2026-12-23, and from `signoff run signoff/sieve_core.toml` in the previous release. The integrator core (`sieve_core`: chopper, DAC, OTA and the feedback capacitors) is simulated from its extracted layout in every row, and the bias network, the comparator and the clock generator from their schematics, with the sequencer in Icarus through d_cosim where it acts. Rows marked model come from the Python model, whose parameters are taken at each corner from block benches of the same netlists in the same run. The datasheet (`doc/datasheet.rst`) holds the same results with the model's parameters and the main curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 (`tone`) | within 5% | 0.30% | -1.10% | 0.30% | -1.10% | core extracted |
| The same with the boundary residues removed (`tone`) | within 0.9% | -0.022% | 0.044% | 0.024% | 0.010% | core extracted |
| Fundamental error at 225 degrees (`tone_225` in that run, now `agree_225`) | within 5% | -1.18% | | | 0.81% | core extracted |
| The same with the boundary residues removed | within 0.9% | -0.024% | | | 0.001% | core extracted |
| I11 and I21 with zero input, M = 2 (`zero`) | within 4 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | core extracted |
| Share of ones of D over both zero windows (`zero`) | 40% to 60% | | 49.99% (worst) | | | core extracted |
| I11 and I21 with zero input over 20 mismatch seeds (`offset_mc`) | within 4 counts | at most 2 | | | | model fed by transistor benches |
| OTA DC gain in integrator feedback (`ota_loop`) | at least 50 dB | 64.7 dB | 63.7 dB | 64.6 dB | 63.8 dB | core extracted |
| Differential phase margin, worse of phi1 and phi2 (`ota_loop`, also core_phase_margin) | at least 60 degrees | 80.6 | 86.5 | 82.3 | 76.9 | core extracted |
| Common-mode phase margin, CMFB capacitors held (`ota_loop`) | at least 60 degrees | 87.1 | 86.4 | 86.4 | 87.0 | core extracted |
| Integrator settling to 0.1% (`settle`) | at most 200 ns | | 124.5 ns | | | core extracted |
| Output common mode within 20 mV after a 5 us supply ramp (`startup`) | at most 20 us | 8.7 us | 7.8 us | 7.8 us | 7.8 us | core extracted |
| Analog supply power (`power`) | at most 0.55 mW | 0.085 mW | | | | core extracted |
| Third harmonic at -40 dBc over M = 256 (`hd3`) | within 10% | -0.73% | -0.73% | -0.73% | -0.73% | model |
| Third harmonic at -50 dBc over M = 512 (`hd3`, stretch) | within 10% | 1.44% | -1.86% | 1.44% | 1.44% | model |
| Model minus transistors, I11 and I21 of the 30 degree tone (`agree`) | within 3 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model and core extracted |
| The same with the boundary residues removed (`agree`, printed) | | -0.04, 0.03 | -0.12, 0.08 | -0.09, 0.05 | -0.08, 0.07 | model and core extracted |
| Model minus transistors at 225 degrees (`agree_225`) | within 3 counts | 0, 0 | | | 0, 0 | model and core extracted |
| Integrator step per bit against Cdac Vref / Cf (`dac_step`) | within 0.1% | -0.67% | -0.49% | -0.58% | -0.70% | core extracted |
| Comparator hysteresis (`comparator`) | within 0.5 mV | 0 | 0 | 0 | 0 | schematic |
| Sequencer bench against the model's signatures (`sequencer`) | 0 failures | 0 | | | | RTL |
| Unknown outputs after reset (`sequencer_reset`) | 0 | 0 | | | | RTL |
| Routing, antenna and DRC violations of the stock flow (`sequencer_flow`) | 0 | 0 | | | | OpenROAD |
| Setup and hold slack, slow view, 5% derate (`sequencer_flow`) | at least 0 ns | 682.24 ns, 0.341 ns | | | | OpenROAD |
| Setup and hold slack, fast view, 5% derate (`sequencer_flow`) | at least 0 ns | 690.52 ns, 0.102 ns | | | | OpenROAD |

The run ended in SIGNOFF OPEN with one open item, the step per bit, which misses its limit at every corner and stands in `signoff/pending` after three recorded attempts. The three planted faults (the DAC switches on D alone, the stored signatures left out of reset, and the pmos cascode-gate pair with its source on the rail, which takes the loaded OTA gain to about 17 dB and the model's third-harmonic error to -98.9%) were each caught. The 225 degree rows ran as the bench `tone_225` in that run; the same deck now runs inside `agree_225`, which prints the same figures (a later `signoff sim` of `agree_225` at tt read -1.18% and -0.024% again). The drawn core is 325 um by 86 um and passes DRC, LVS and extraction, with SIGNOFF PASS in `signoff/sieve_core.toml`.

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
| `model/` | the modulator model with its leak, settling, offsets and noise, the signature arithmetic, the modes of the dual configuration, the block benches that feed it, and the commands of the benches `tone`, `agree_225`, `hd3`, `offset_mc` and `dual_gain` |
| `signoff/` | the configurations of the analyzer and of the drawn core, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | datasheet, design review, design notes and the sequencer's reference |

## Run times

Wall time of each run, read from the run folders of the whole `signoff run` above, with eight runs at a time on eight cores and the extracted core. Each ngspice run has one thread; the OpenROAD flow runs two.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tone (590 clocks) | 530 s | 498 s | 579 s | 576 s |
| tone_225 (590 clocks, now inside agree_225) | 589 s | | | 630 s |
| zero (590 clocks) | 528 s | 509 s | 583 s | 585 s |
| agree (block benches, then the tone) | 639 s | 608 s | 677 s | 697 s |
| agree_225 (block benches, then the 225 degree tone) | 622 s | | | 666 s |
| hd3 (block benches, then the model) | 60 s | 58 s | 65 s | 61 s |
| settle (two runs, reltol 1e-5 and 5e-6) | | 69 s | | |
| dac_step (two runs, reltol 1e-5 and 5e-6) | 59 s | 58 s | 58 s | 67 s |
| power (40 clocks) | 44 s | | | |
| offset_mc (one seed) | 20 s | | | |
| sequencer_flow | 279 s | | | |

That run took 29 min 17 s of wall time and 191 min of CPU time, with the planted faults, whose reruns of short benches took 129 s. It held both `tone_225` and `agree_225`. Dropping `tone_225`, whose deck now runs inside `agree_225`, takes about 20 CPU-minutes off the next run. The CPU time of `tone` was not halved. Its time goes to device evaluation over 280,000 timepoints, since ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, and the one setting found that halves it (trtol 7 from the window start) made the comparator decide against the sign of its input (`doc/design_notes.rst`, Run time of the long benches). The long decks use the KLU solver, which took `tone` at tt from 588 s to 469 s of CPU time (a ratio of 0.80, measured side by side in one session).

The whole of `.ci/run` in a clean clone with an empty HOME, on commit cf39625 (without `tone_225`), took 31 min 18 s of wall time and 209 min of CPU time on this machine, with the sizing tables, the layout, the tests, the OpenROAD flow and both configurations, and ended in SIGNOFF OPEN for `signoff/iron_sieve.toml` (the step per bit alone open) and SIGNOFF PASS for `signoff/sieve_core.toml`. CI is therefore just past its 30-minute aim on eight cores, because the fourteen runs of about ten minutes (`tone`, `zero` and `agree` at four corners, `agree_225` at two) do not fit in one wave. On a machine of two cores the same work takes about 105 minutes, and on one that also runs twice as slow it would pass the 120 minutes that CI is given. The agreement rows cost about a quarter of the CPU time, because the agreement bench must simulate the tone on transistors itself.

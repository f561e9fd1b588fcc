# iron-sieve

iron-sieve is a sine-wave analyzer IP on SKY130 for the built-in self-test of an audio-band signal chain. It recovers the amplitude and phase of an 8 kHz test tone's fundamental, its DC level and its first four harmonics, with no tester attached. A single fully differential first-order switched-capacitor sigma-delta modulator samples the tone at 1.152 MHz (N = 144 samples a period). Its sampling switches multiply the input by a square wave of period T/k, or by the same wave shifted by T/4k, and an up/down counter in the sequencer sums the modulator's bits over M tone periods into the in-phase and quadrature signatures. The sign of the count flips at the middle of each window, which cancels the modulator's own offset. The method is that of *A Low-power Technique for Extracting the Main Characteristics of an Analog Sine-wave Signal* (Ziabakhsh, Alavi Rad, Saberkari, Baradaran Shokouhi, 2008 IAJC-IJME International Conference), Section II.

Every device is a 1.8 V device of SKY130, at a supply of 1.62 V to 1.98 V and -40 C to 125 C.

```
            VREFP VREFN VCM                      IBIAS
                 |                                 |
   INP --+   +---+---------------------------+  +--+--------+
         +-->| sieve_chopper -> sieve_ota <--|--| sieve_bias|
   INN --+   | sieve_dac  ---^   (Cf 6 units)|  +-----------+
             |        sieve_core             |
             +------+-------------+----------+
                    | OUTP/OUTN   ^ phases, CP/CPB, DP2...
                    v             |
          +-----------------+   +-+--------------+
          | sieve_comparator|-->| sieve_clockgen |<-- CLK
          +--------+--------+   +-------+--------+
                   | D                  ^ CHOP
                   v                    |
          +-------------------------------------+
          | rtl/sieve_sequencer.sv (d_cosim)    |--> signatures I1k, I2k
          +-------------------------------------+
```

## Results

All figures come from the `signoff run signoff/iron_sieve.toml` of one `.ci/run` in a clean clone on this machine, and are from schematic simulation of the transistor-level circuit, with the sequencer in Icarus through d_cosim where it acts. No layout is drawn yet, so nothing here is extracted, and no figure comes from the model.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 (`tone`) | within 5% | 0.30% | 0.30% | -1.10% | -1.10% |
| The same with the boundary residues removed (`tone`) | within 0.9% | -0.004% | 0.052% | -0.003% | 0.039% |
| I11 and I21 with zero input, M = 2 (`zero`) | within 4 counts | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| OTA DC gain in integrator feedback (`ota_loop`) | at least 50 dB | 65.3 dB | 64.4 dB | 65.3 dB | 64.3 dB |
| Differential phase margin, worse of phi1 and phi2 (`ota_loop`) | at least 60 degrees | 76.4 | 83.0 | 72.8 | 70.6 |
| Common-mode phase margin, CMFB capacitors held (`ota_loop`) | at least 60 degrees | 82.5 | 83.4 | 83.2 | 82.0 |
| Integrator settling to 0.1% (`settle`) | at most 200 ns | | 100.6 ns | | |
| Output common mode within 20 mV after a 5 us supply ramp (`startup`) | at most 20 us | 8.7 us | 8.7 us | 7.8 us | 8.7 us |
| Analog supply power (`power`) | at most 0.55 mW | 0.083 mW | | | |
| Integrator step per bit against Cdac Vref / Cf (`dac_step`) | within 0.1% | -0.12% | -0.11% | -0.09% | -0.26% |

The signatures of the tone were I11 = 120 and I21 = -68 at tt and ss_hot, and I11 = 120 and I21 = -64 at ss_cold and ff_cold, against 119.1 and -68.8 for an ideal modulator. The step per bit misses its limit at three corners and is listed in `signoff/pending` with the other open items. The model, its rows and the sequencer's OpenROAD flow are not built yet.

## Use

On a fresh machine with the tools below, in a clone of this repository:

```
make tone      # the analyzer on the 0.5 Vref tone at tt: signatures, amplitude and phase
make check     # the Python and Icarus tests, then signoff run on every configuration
```

`make tone` builds the sizing tables and the sequencer, runs the `tone` bench at tt (about ten minutes of one core) and prints `i11`, `i21`, `a1_error_pct`, `a1_phase_deg` and `a1_gain_error_pct`.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Verilator for lint, Python 3.11 with pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of `signoff/iron_sieve.toml` at its corners, and only its last line SIGNOFF PASS means signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`. `.ci/run` installs the Python and system packages it uses (pytest, make, patch), builds everything from source and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sized from the tables, and the analyzer top `sieve_analyzer` included by the benches |
| `sizing/` | gm/ID, Ron and gate delay tables generated with ngspice, and their look-ups |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus testbench |
| `benches/` | plain ngspice decks, one a bench, and the post-processing of the tone run. `ota_block.sp` and `comparator_block.sp` are block decks for design work, run with `python3 sizing/rundeck.py DECK --corner C --dir FOLDER` and not by signoff |
| `model/` | the signature arithmetic and an ideal modulator |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | design review and design notes |

## Run times

Wall time of one ngspice thread for each run, read from a whole `signoff run` made before the CI run, with eight runs at a time on eight cores.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tone (590 clocks) | 637 s | 616 s | 670 s | 681 s |
| zero (590 clocks) | 636 s | 622 s | 688 s | 688 s |
| settle (two runs, reltol 1e-5 and 5e-6) | | 64 s | | |
| power (40 clocks) | 43 s | | | |
| startup (40 us) | 19 s | 17 s | 20 s | 30 s |

The tone at tt alone took 8 min 57 s of CPU time (`sizing/rundeck.py benches/tone.sp --corner tt`). The whole `signoff run` took 12 min 10 s of wall time and 93 min of CPU time. The whole of `.ci/run` in a clean clone with an empty HOME took 11 min 50 s of wall time and 88 min of CPU time, and ended in SIGNOFF OPEN with every open item listed in `signoff/pending`.

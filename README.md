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

Each figure names the run that made it. All are from schematic simulation of the transistor-level circuit (no layout is drawn yet), with the sequencer in Icarus through d_cosim where it acts.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Fundamental error, 0.5 Vref tone at 30 degrees, M = 2 | within 5% | RESULT_TONE | tt | `tone` bench, schematic |
| I11, I21 with zero input, M = 2 | within 4 counts | RESULT_ZERO | tt | `zero` bench, schematic |
| OTA DC gain in integrator feedback | at least 50 dB | 65.3 dB | tt | `ota_loop` bench, schematic |
| Differential phase margin, worse of phi1 and phi2 | at least 60 degrees | 76.4 degrees | tt | `ota_loop` bench, schematic |
| Common-mode phase margin, CMFB capacitors held | at least 60 degrees | 82.5 degrees | tt | `ota_loop` bench, schematic |
| Integrator settling to 0.1% | at most 200 ns | 100.6 ns | ss_hot | `settle` bench, schematic |
| Analog supply power | at most 0.55 mW | 0.083 mW | tt | `power` bench, schematic |
| Output common mode within 20 mV after a 5 us supply ramp | at most 20 us | 8.7 us | tt | `startup` bench, schematic |

The figures at every corner, and the rows not met or not built yet, are printed by `signoff run` and listed in `signoff/pending`.

## Use

On a fresh machine with the tools below, in a clone of this repository:

```
make tone      # the analyzer on the 0.5 Vref tone at tt: signatures, amplitude and phase
make check     # the Python and Icarus tests, then signoff run on every configuration
```

`make tone` builds the sizing tables and the sequencer, runs the `tone` bench at tt (about ten minutes of one core) and prints `i11`, `i21`, `a1_error_pct`, `a1_phase_deg` and `a1_gain_error_pct`.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Verilator for lint, Python 3.11 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of `signoff/iron_sieve.toml` at its corners, and only its last line SIGNOFF PASS means signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`. `.ci/run` installs the Python packages and the system packages it uses, builds everything from source and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sized from the tables, and the analyzer top `sieve_analyzer` included by the benches |
| `sizing/` | gm/ID, Ron and gate delay tables generated with ngspice, and their look-ups |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus testbench |
| `benches/` | plain ngspice decks, one a bench, and the post-processing of the tone run |
| `model/` | the signature arithmetic and an ideal modulator |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | Python tests and planted faults |
| `doc/` | design review and design notes |

## Run times

CPU time of one core for the long benches, measured at tt on this machine.

| Bench | CPU time |
|---|---|
| tone | RESULT_TONE_TIME |
| zero | about the same as tone |
| power | 41 s |
| startup | 24 s |
| settle (two runs, reltol 1e-5 and 5e-6) | 68 s at ss_hot |

The wall time of the whole of CI is RESULT_CI_TIME.

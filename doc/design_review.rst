Design review
=============

The plan was reviewed by reading and hand calculation before any design work, and again in a
second reading of the plan against the specification. Each finding below names the failing case,
its severity, the fix taken and the test or run that covers it. A finding whose covering part is
not built yet is marked open, and its row or part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The delayed square wave is -sign(cos k w t), so I2k carries -A_k sin phi_k and the leak of
       the third harmonic enters I21 with a plus sign. The planned I21 - I23/3 doubled the leak and
       read A1 6.7% low with A3 at -20 dBc, both at 90 degrees.
     - high
     - The arithmetic forms I11 - I13/3 and I21 + I23/3, and the phase of harmonic k at the
       window's first sample is atan2(-I2k, I1k) + k pi/N (why: iron-sieve sine-wave
       analyzer, Operation).
     - ``tests/test_signatures.py``: ideal-modulator bitstreams with phi1 and phi3 at +90, -90
       and 45 degrees, unequal, A1 within 0.1% and phase within 0.5 degree, and the wrong sign
       caught.
   * - R2
     - DAC reference switches driven by D alone meet the phi1 reset gate on the bottom plate,
       roughly halving the DAC weight.
     - high
     - The clock generator drives the reference switches with D and delayed phi2 (DB and
       delayed phi2).
     - ``dac_step`` bench at every corner: reference current in phi1 (row
       reference_current_phi1) and the step per bit against Cdac Vref/Cf within 0.1% (row
       dac_step_weight). The planted fault ``dac_switch_on_d_alone`` removes the gating.
   * - R3
     - CHOP is launched on the falling edge that ends phi1 and, with short bridge delays, could
       reach the chopper before the delayed phi1 opens.
     - medium
     - CHOP passes a latch in the clock generator that is transparent only in phi2.
     - ``clockgen`` bench (rows chop_after_phi1 and clock_gap) with bridge delays of 1 ps and
       2 ns at every corner, then the tone bench at ss_cold.
   * - R4
     - The capacitor-only nodes of the loop-gain bench leave the operating point to leakage.
     - high
     - Bench-only DC paths (very large inductors and a controlled source) that reproduce the
       switched-capacitor steady state and are open at every analysis frequency.
     - ``ota_loop`` rows loop_bench_common_mode (within 10 mV of VCM) and loop_bench_saturation
       (every OTA device saturated) at every corner. The operating point is held to these limits
       and is not yet compared with a transient's.
   * - R5
     - Stability was planned in phi2 only, while phi1 has the higher feedback factor.
     - high
     - ``ota_loop`` holds the core in each phase and prints the worse figure.
     - Rows ota_phase_margin and ota_cm_phase_margin at every corner, with settling still met.
   * - R6
     - Model and transistors split by whole bits once their states differ by a fraction of a
       count.
     - high
     - The model starts each half window from the transistor run's integrator state and bit.
     - ``tone`` (rows model_agreement_i11 and model_agreement_i21) at every corner on the tone
       at 30 degrees, and ``agree_225`` (rows model_agreement_225_i11 and _i21) at tt and ff_cold
       on the tone at 225 degrees. ``tests/test_model.py`` makes a pair of bitstreams with one
       slip across the middle and reads 4 counts raw and 0.04 count corrected.
   * - R7
     - The A3/3 correction adds the quantization error of the k = 3 signatures at M = 2.
     - medium
     - k = 3 is measured over at least 8M periods when it corrects k = 1.
     - ``tests/test_model.py``: ideal-modulator bitstreams at M = 2 over a grid of tone phases
       and starting states. The worst A1 error on the grid is 3.7% without a third harmonic (the
       test holds it between 3% and 4.2%) and 2.9% with one at -20 dBc corrected by k = 3 over
       16 periods (held under 5%). ``hd3`` prints the A1 error of the
       -40 dBc tone so corrected at every corner.
   * - R8
     - The long benches and faults on long rows would take CI near an hour.
     - medium
     - Faults on short benches, long benches timed and given minutes, only needed nodes saved.
     - The README records the CPU time of each long bench and the wall time of CI.
   * - R9
     - 0.1% of the step is below what reltol 1e-3 resolves.
     - medium
     - The settle deck runs at reltol 1e-5.
     - The settle deck runs again at 5e-6 (row settle_reltol, within 2%).
   * - R10
     - Regular-Vt switches near VCM are in their conduction gap at ss_cold.
     - medium
     - Low-Vt transmission gates for every switch near VCM and a low-Vt input pair.
     - Ron at ss_cold from the tables, quoted beside the switches; tone and ota_loop at ss_cold.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Windows that begin whenever start arrives share no tone phase, so the A3/3 correction can
       add the leak instead of removing it, and a quadrature window that waits for its last bits
       is shifted by some degrees.
     - high
     - A modulo-144 sample counter runs from reset and is never restarted by start. Every
       in-phase and quadrature window begins at its count 0, and the quadrature window follows
       the in-phase window without a gap because the counting pipeline carries each sample's
       window.
     - The sequencer bench (row sequencer_bench) runs k = 1 and then k = 3 with start on count
       24, on a tone with A3 at phase 0 tied to the reset count as on chip, and both must match
       the model exactly. ``tests/test_sequencer_table.py`` holds the model's I13 of that case
       within 4 counts of +c A3.
   * - C2
     - The tone row at one tone phase passes a gain error that breaks 5% at other phases, since
       quantization alone can take 4.1% at 45 degrees.
     - high
     - The tone bench also prints the amplitude error with the quantizer's residues at the
       window boundaries removed, held to 0.9%.
     - Row fundamental_gain at every corner, and the 225 degree tone (rows fundamental_225 and
       fundamental_gain_225) at tt and ff_cold.
   * - C3
     - Only the loop-gain row was planned on the extracted core, so a layout that adds
       capacitance across Cdac passes DRC, LVS and loop gain and misses the fundamental.
     - high
     - Tone at every corner and settle at ss_hot run on the extracted core, with the same
       limits.
     - Rows fundamental and settling, judged on the extracted core in
       ``signoff/iron_sieve.toml``.

Findings on the first transistor-level cut
------------------------------------------

The landed first cut was read as netlists and waveforms, run again in a clean clone, and run on
tones it had not seen.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``zero`` printed ``finished`` but no row held it, so a co-simulation that delivered no
       signatures read I11 = I21 = 0 and passed both zero rows at every corner.
     - high
     - The deck prints the share of ones of D over both windows, held at 0 unless the sequencer
       finished them.
     - Row zero_run (40% to 60%) at every corner. A copy of the deck with the co-simulation cut
       read 0 and failed it (design notes, Dead co-simulation in the zero bench).
   * - V2
     - ``ota_loop`` read ``@m`` values of the OTA's devices, which extraction renumbers, so every
       loop row would be void on the drawn core.
     - high
     - Replicas of the amplifier devices, biased at the node voltages of their twins, and every
       core copy at the deck's top level so its inner nets can be probed after extraction.
     - Rows loop_bench_saturation and loop_bench_common_mode, and the OTA rows, on the extracted
       core at every corner.
   * - V3
     - A clean-clone CI took 26 min 23 s (201 CPU-minutes) on another machine, with ``tone`` and
       ``zero`` over 21 CPU-minutes each.
     - medium
     - Not fixed. The only lever found that halves the run (trtol 7 in place of the 1 that
       ngspice takes with XSPICE devices) made the comparator decide wrongly, so the decks keep
       their numerics (design notes, Run time of the long benches).
     - The CPU time of each long bench and of CI, recorded in the README.
   * - V4
     - ``dac_step_weight`` missed 0.1% by up to 0.26% at ff_cold, with one attempt of three
       recorded.
     - medium
     - The deck ran at reltol 1e-3, which does not resolve 0.1% of a step, and now runs at 1e-5
       and 5e-6. Attempts 2 (NMOS sinks and tail 8/2 um) and 3 (more headroom for the folding
       sources) were recorded and taken back.
     - Rows dac_step_weight (open, ``signoff/pending``) and dac_step_reltol at every corner.
   * - V5
     - ``ota_block.sp`` and ``comparator_block.sp`` measured what no row held, so the
       comparator's hysteresis could come back unseen.
     - medium
     - The comparator deck is the bench ``comparator`` of the configuration. The OTA block deck
       is removed, because ``ota_loop`` holds its gain, margins, operating point and saturation.
       Its saturation check at full output swing is not kept.
     - Rows comparator_hysteresis and comparator_decisions at every corner.
   * - V6
     - ``tone`` ran one tone phase, while the 5% must hold at any phase and quantization alone
       can take 4.1% at M = 2.
     - medium
     - A second tone deck at 225 degrees, where both signatures are of equal size and of the
       opposite sign to those at 30 degrees.
     - Rows fundamental_225 and fundamental_gain_225 at tt and ff_cold.

Findings on the drawn core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first channel ran SN beside SP, the two sides' capacitor tops beside each other and
       CMS beside OUTP only (10.7 fF SN to SP, 23.2 fF against 9.0 fF from CMS to the outputs).
     - medium
     - Tracks grouped by side, CMS between OUTP and OUTN, grounded shields between the groups.
     - The extraction of ``signoff/sieve_core.toml`` (design notes, Parasitics of the drawn
       core).
   * - L2
     - The settling deck stepped its input in mid phi2, whose glitch through the chopper's
       parasitics read as 194.5 ns of settling on the extracted core.
     - medium
     - The input moves in mid phi1, and the same samples are integrated in the same cycles.
     - Row settling at ss_hot on the extracted core.
   * - L3
     - One x-side Cs unit strapped to the y side in the capacitor map passes DRC and moves the
       gain of one side by a third.
     - high
     - None needed in the design.
     - The planted fault ``cs_unit_on_other_side``, caught by LVS in ``signoff/sieve_core.toml``.

Findings while building the model
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The boundary readout of the tone decks accepted a bit only at or above 0 V, and D low sits
       just below ground, so every -1 bit read 0 and the restarted model disagreed by 2 counts.
     - high
     - The readout starts from a sentinel of -100 V and accepts any level above -50 V.
     - ``tests/test_read_boundaries.py`` (both bit values and a missing D), and rows
       model_agreement_i11 and _i21 at 0 counts at every corner.
   * - M2
     - A width and length swapped on the lower device of the pmos cascode-gate pair takes the
       loaded gain to 34.7 dB at tt, and the model's worst third-harmonic error only to about
       -5%, so no model row sees it.
     - medium
     - None in the design. The model rows are met by a wide margin, and the slip is caught by
       the gain row.
     - Row ota_dc_gain (50 dB). The planted model fault is the stronger slip of the same pair
       (design notes, Fault that moves a model figure).
   * - M3
     - The agreement rows simulate the tone on transistors again, since benches share no
       results, which takes CI near 30 minutes of wall time on eight cores and past the 120
       minutes allowed on a slow machine of two cores.
     - medium
     - The 225 degree tone runs once, inside ``agree_225``, which also prints its fundamental.
     - The run times in the README.

Findings on the second phase
----------------------------

These findings come from a reading of the plan for the second matched modulator and the on-chip
tone generator against the kit's model files, the netlists and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Tone string segments sized by length carry the head resistance of res_high_po (about
       277 Ohm) that length does not scale. At 0.49 MOhm in all, HD3 reads -43 dBc, HD5 -52 dBc,
       HD7 -57.5 dBc and the amplitude 2.4% high, and a correction made at 27 C drifts by about
       12% of itself at -40 C.
     - high
     - A string of identical unit devices, each level at the nearest unit boundary, the unit
       count chosen by a script for the rounding.
     - Rows tone_amplitude and tone_harmonics at every corner, -40 C and 125 C among them
       (bench ``tone_generator``), and tone_harmonics_seeds over 20 mismatch samples at tt
       (bench ``tone_taps``, operating points of the 73 taps). The string is 394 identical
       units, and ``sizing/tone_string.py`` chose the count (rounding alone -0.028% and
       -75.5 dBc). The planted fault tone_taps_crossed must fail tone_harmonics_seeds.
   * - S2
     - A 7 um MIM unit mismatches by about 0.40%, so the I and Q gains differ by 0.37% (one
       sigma) and the worst of 20 seeds by about 0.8%, against the 0.2% first planned.
     - medium
     - The two gains are held within 1% over 20 seeds, and the cross-check mode measures every
       signature on both modulators, whose mean cancels the mismatch to first order.
     - Rows dual_gain_mismatch and dual_crosscheck_mean (bench ``dual_gain``, 20 seeds at tt,
       Cs/Cdac of each extracted core into the model). The kit's model gives a 7 um unit about
       0.067% rather than 0.40%, and the bench read a sigma of 0.112% between the two gains,
       with one clock generator a core (``signoff sim`` of ``dual_gain``, 20 samples).
   * - S3
     - A second modulator in every deck, parked or running, nearly doubles every long run, and
       18 long runs with the generator's rows come to about 340 CPU-minutes.
     - medium
     - Single and dual configurations, so the specification's decks keep one modulator. The
       tone bench prints the model's agreement (one tone a corner). The dual tone runs the
       parallel mode at three corners and the cross-check at tt, and the dual zero runs at
       ff_cold.
     - The CPU time of every bench and of the whole CI in the README.
   * - S4
     - In parallel mode both signatures are written on the edge that raises done, so on the
       shared bus (I until done, Q after) the final I was there for 0 ns, and a deck reading it
       before done read the reset value 0, which passes the zero rows and the finished check.
     - medium
     - Every word is read through the readout address after done, and a word that no window
       has written since the last accepted start reads -131072, which no window can produce.
     - The sequencer bench in every mode (every word no window wrote must read -131072), the
       reset test at every address, ``tests/test_read_signatures.py`` (words read by index, an
       unwritten word reads -131072 and fails a zero row), and the finished condition of every
       analyzer deck, which also asks the words that its mode leaves unwritten to read
       -131072.

Findings on the drawn core and the model, second reading
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The agreement bench simulated the same tone deck again at every corner, about 45 of the
       190 CPU-minutes of a clean-clone CI.
     - medium
     - The bench ``tone`` is the command that runs the block benches and the tone deck once
       and prints the tone's figures with the model's agreement. The rows
       model_agreement_i11 and _i21 read ``tone.di11`` and ``tone.di21``, and ``agree`` is
       gone.
     - The bench times in the README.
   * - W2
     - ``make tone`` printed the counts and the amplitude error, but not the amplitude and
       phase that the analyzer measured.
     - low
     - The tone figures include a1_amplitude_vref, a1_amplitude_mv (differential) and
       a1_phase_deg.
     - ``tests/test_tone_post.py`` (400 mV for 0.5 Vref).
   * - W3
     - ``make check`` stopped at the first configuration that failed, so a failing analyzer
       run hid the verdict of the drawn core.
     - low
     - Every configuration runs, and the target fails afterwards if any failed.
     - The CI log, which holds both verdicts.
   * - W4
     - ``dac_step_weight`` had its three attempts recorded in the design notes but not in the
       row, so it could not be printed as out of reach.
     - low
     - The row carries ``out_of_reach`` with the records of the three attempts.
     - ``signoff run`` prints the row unmet with its figures.


Findings on the dual configuration and the third phase
-------------------------------------------------------

X1 and X2 come from a clean-clone rerun of the dual configuration and from tones outside its
range. T1 to T4 come from a reading of the third phase's plan (cheaper decks, an overload flag
and the drawing of the comparator, the clock generator and the bias network) against the
netlists, the bench times and small models of the loop.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A clean-clone CI took 215 CPU-minutes against an aim of about 200. The long decks kept
       trtol 1 because their settings were judged by raw counts and boundary states, which
       any change of timestep moves: ``option bypass=1`` with ``set xtrtol=2`` read I21 = -64
       for -68 on the tone deck at tt while its residue-corrected fundamental moved by 0.01%.
     - medium
     - A setting is judged by residue-corrected figures. It is taken where the fundamental
       stays within 0.05% (absolute) of the run as built, every residue-corrected signature
       within 0.2 count, and every row stays met, at every corner of every long deck.
     - The comparison of the settings at every corner of every long deck (``make numerics``),
       tabled in the design notes (Run time of the long benches), and the bench times and
       CPU budget in the README.
   * - X2
     - Above the 0.6 Vref range the reading goes wrong and nothing tells the chip. At tt on
       the extracted core, 30 degrees and M = 2, 0.75 Vref read +1.5% and 0.9 Vref read -5.2%,
       with the integrator's outputs at 0.02 V and 1.71 V. A self-test that calibrates a
       front-end gain meets such a tone exactly when that gain is wrong.
     - medium
     - An overload flag for each window and each modulator, set from the bits alone by a long
       run of equal bits or a run that carries on past an edge of the chopping, read after
       done like the words and cleared by reset and by an accepted start. Its thresholds are
       chosen with the model clipped at the swing of each corner's block bench.
     - Rows overload_flag_in_range and overload_flag_at_09 (bench ``overload`` at every
       corner), the sequencer bench in every mode, the reset test, the finished condition of
       every long deck, which asks every flag clear, and the transistor run at 0.9 Vref
       (``make overload_09``) recorded in the overload flag's reference page.
   * - T1
     - The CPU budget does not close. The two settings save at most a third of the long
       decks, extraction of three more blocks adds 7% to 14% to every long deck and the
       loopback about one tone deck, which projects 181 to 233 CPU-minutes. The README's
       bench times were wall times under an eight-way load, which overstate the saving.
     - high
     - Each bench prints its own CPU time (``rusage time`` in a deck, user plus system time of
       itself and its simulators in a command bench), the settings are measured together at
       every corner, and the README keeps a budget with the projection and the next lever.
     - The README's table of bench CPU times and the budget below it, from the clean-clone CI
       run (``make bench_times``).
   * - T3
     - The zero decks read no boundary states, so a setting that moves I21 from 0 to -4 at
       ff_cold passes every clause, and a flipped bit cannot be told from a real error.
     - medium
     - ``zero`` and ``dual_zero`` read the boundary states of their windows and print
       residue-corrected signatures beside the raw ones, and a setting must hold them within
       0.2 count.
     - ``tests/test_zero_post.py`` and the comparison of the settings at every corner.
   * - T2
     - The bias network's row on the block alone, planned as its branch currents, cannot fail.
       Extraction adds capacitance alone and LVS fixes the devices, so the DC currents of the
       drawn network equal the schematic's whatever the drawing.
     - medium
     - A transient row: the largest excursion of any bias line about its average while one
       running modulator switches on the lines, with the DC branch currents printed beside it.
     - Row bias_line_disturbance of the bias network's configuration at every corner, on its
       extraction (bench ``bias_disturbance``).
   * - T4
     - Once the blocks are drawn, a move of the fundamental is judged against quantization. A
       count is 0.73% and a flipped bit moves a signature by 2 to 4 counts, so a real shift of up
       to 0.9% from an extracted clock generator would pass unremarked, and the transient
       settings would never be judged again on extracted blocks.
     - low
     - The residue-corrected figures of every long deck are compared with the run on the
       blocks' schematics at every corner, and a move over 0.05% or 0.2 count gets its note;
       the settings' comparison is run again at tt with the blocks drawn.
     - The design notes (Drawn comparator, clock generator and bias network), from
       ``numerics/drawn.py`` on the two runs, and ``make numerics CORNERS=tt``.

Design notes
============

Each design failure met while the first transistor-level cut was built, with its cause and fix.
Figures name the deck and corner that made them, and all come from schematic simulation.

Comparator hysteresis
---------------------

The first StrongARM drove the NAND SR latch directly. The two NAND inputs load the StrongARM
outputs differently in each latch state, which gave 2.6 mV of hysteresis at tt
(the comparator deck, now ``benches/comparator.sp``), so every 1 mV decision repeated the one
before. Each StrongARM output now drives the latch through two inverters, and the hysteresis is
below the 0.5 mV step of the deck's ramp at every corner. The row comparator_hysteresis holds it
within one step of the ramp at every corner, and comparator_decisions holds the 1 mV decisions
after full-scale ones the other way.

The deck runs with ``method=gear``. With the trapezoidal method a few millivolts of numerical
ringing on the latch nodes made the 1 mV decisions random.

OTA folding sources
-------------------

Low-Vt PMOS folding sources reached a gm/gds of only about 9 at the 0.2 V of drain-source
voltage that the swing leaves them, which held the loaded gain at 54 dB. Regular-Vt pfet_01v8
with L = 2 um (gm/gds 977 at 0.25 uA/um) give 65.3 dB at tt (``benches/ota_loop.sp``).

Loop-gain probes
----------------

Three faults were met in the loop-gain deck.

* Voltage injection alone read the phi1 margin about 10 degrees high, because the summing node
  is driven through Cf and its impedance is not small against the gate's. The deck uses double
  injection (voltage and current), checked against a replica-load circuit on the block deck.
* The eight held copies first shared their reference and VCM sources through 50 Ohm. The 1 A
  current probe of one copy then reached the others through the DAC, and the phi2 margin read
  20 degrees at tt, with the loop gain flat near -1.5 dB above 30 MHz. Each copy now has its own
  sources, and phi2 reads 84.5 degrees.
* ``v(x$copy.outp)`` is read by ngspice as a variable named ``copy.outp``, so the common-mode
  check printed zero whatever the circuit did. Names are now written as ``x{$phase}...``.

Sequencer start-up wait
-----------------------

Windows begin at count 0 of a sample counter that runs from reset, so a start that arrives just
after reset waited 144 clocks for the next count 0, which cost every long deck a fifth of its run.
The sequencer now launches the window at once when start is present on the edge at count 0, and
the decks hold reset for 10 clocks while the analog settles, with start already high.

Signature bus of the co-simulation
----------------------------------

The first wrapper gave d_cosim one 40-bit output port. Its Icarus bridge (``ivlng``) in ngspice 45
drops the bits of a port wider than 32: a test port of 33 bits lost its least significant bit,
one of 40 bits passed nothing, and a 40-bit port of copies of the clock hung the run. The tone
deck then read no CHOP at all and signatures of zero, while the modulator ran. The wrapper then
had a 22-bit output, in which both signatures shared one bus (I until the sequencer was done, Q
after). In parallel mode both signatures are written on the edge that raises done, so the final
I would be on that bus for no time at all (finding S4). The wrapper now has a 26-bit output that
shows one stored word and its overload flag at a time, stepped by a word index after done, and a
word that no window has written reads -131072.

The first sequencer with the parallel mode registered its readout from the stored words as they
stood before the edge. Word 0 of a parallel measurement is written on the edge that raises
done, so the wrapper's first word read -131072 for one clock, which is the same hazard moved by
one edge. The readout now takes the word that the edge writes, and the wrapper's Icarus test
(``make -C rtl cosim``) fails in parallel mode without it.

Integrator step per bit
-----------------------

The ``dac_step`` deck first ran at the default reltol of 1e-3, which resolves about 1 mV on a
0.85 V node, while 0.1% of the step is 0.27 mV. Its figure was numerical noise: -0.26% at
ff_cold on the landed cut, -0.35% with the core's wire loads removed, and -0.24% at the same
corner from ``sizing/rundeck.py`` with another model include. Halving the clock left it where it
was, so it was no settling error either. The deck now runs at reltol 1e-5 and again at 5e-6, and
the row dac_step_reltol holds the difference to 0.02 percentage points (0.0005 to 0.0007 on the
schematic at every corner, ``signoff sim`` of ``dac_step``). At reltol 1e-5 the step per bit is
short by 0.163% at tt, 0.111% at ss_hot, 0.107% at ss_cold and 0.026% at ff_cold.

Finite gain predicts about (1/A)(1 + (Cs + Cdac + Cp)/Cf), 0.10% at the 65.3 dB of tt, which is
most but not all of the figure. Three attempts were made to reach 0.1%, each run with
``dac_step`` and ``ota_loop`` at the four corners on the schematic.

Attempt 1 made the low-Vt PMOS cascodes twice as long (16/2 um). The gain rose only to 66.5 dB
at ff_cold and 68.2 dB at tt, the step error (then read at reltol 1e-3) to -0.155% and -0.067%,
and the phi1 margin fell to 50.7 degrees at ff_cold, because the larger cascode lowers the
folding-node pole. The change was taken back.

Attempt 2 raised the output resistance on the NMOS side. At tt the sinks give 3.3 uS of the
output conductance against 3.4 uS on the PMOS side, so the sinks (XM10 to XM13), the tail units
and the two bias references they mirror were made 8/2 um in place of 4/1 um, at the same current
density. The loaded gain rose by 0.6 dB (65.9 dB at tt), the margins held (69.3 degrees at
ff_cold), but the step error grew to -0.177% at tt, -0.107% at ss_hot, -0.101% at ss_cold and
-0.061% at ff_cold. The change was taken back.

Attempt 3 gave the PMOS folding sources more drain headroom, with the lower device of the VCP
self-cascode (XM6B of ``sieve_bias``) at l = 2 um in place of 1 um. The gain rose to 68.3 dB at
tt and 67.2 dB at ff_cold but fell to 64.3 dB at ss_hot, the margins rose (74.2 degrees at
ff_cold), and the step error became -0.140% at tt, -0.127% at ss_hot, -0.083% at ss_cold and
0.000% at ff_cold. It still misses at two corners, moves ss_hot the wrong way and takes 60 mV of
the PMOS cascode's headroom at 1.62 V, so it was taken back too.

Neither the gain of attempt 2 nor that of attempt 3 moved the figure as finite gain predicts, so
the remainder is not the OTA's DC gain alone, and its cause is not found yet. The row
dac_step_weight stays open in ``signoff/pending`` with the figures above. Finite gain scales the
input and the DAC packets alike, so the tone's gain error with the quantizer residues removed
stays within 0.06% at every corner (row fundamental_gain), and the row fundamental is met.

The first version of the deck averaged five alternating steps. Any constant charge that a cycle
adds then stays in the mean as a fifth of itself, so the figure moved with it. The deck now
averages four steps, two each way, and its measurement is tested on synthetic steps with a
constant drift (``tests/test_deck_measures.py``).

Saturation check of the loop bench
----------------------------------

The loop bench read each OTA device's ``vds`` and ``vdsat`` by its name in the schematic. An
extracted core has renumbered devices, so the check would void every run on the drawn core. The
bench now holds a replica of each amplifier device of the same type and size, whose terminals it
sets (with ``alter`` after a first operating point) to the node voltages of its twin in the held
core, and reads the replica. On the schematic the replicas give the same 62.6 mV of least margin
at ff_cold as the devices themselves did. The replicas copy the sizes of ``sieve_ota``, so a
resized OTA device must be resized in the bench too.

Input step in the settling bench
--------------------------------

The settling deck first stepped its input in mid phi2. On the extracted core the chopper's
crossing node couples about 2.2 fF to the sampling capacitor's bottom plate and 0.1 fF to the
summing node, so that step put a glitch on the integrator output some 200 ns into phi2, and
``settle_ns`` read 194.5 ns at ss_hot (``signoff sim`` of ``settle`` on the extracted core). The
output itself was inside 0.1% of its step from about 130 ns on. The deck now moves its input in
mid phi1, when the sampling capacitors follow it and the summing nodes are isolated, and the
same samples are integrated in the same cycles. It reads 124.5 ns at ss_hot on the extracted
core and 91.1 ns at tt.

Parasitics of the drawn core
----------------------------

The channel of the first assembly ran the two summing nodes, the capacitor tops of both sides
and the CMFB sense node beside one another. Its extraction gave 10.7 fF from SN to SP, 10.1 fF
from the y side's Cs top to the x side's Cdac top, and 23.2 fF from CMS to OUTP against 9.0 fF to
OUTN, which turns differential output into a common-mode error. The tracks are now grouped by
side, CMS runs between OUTP and OUTN, and grounded shield tracks part the groups. SN to SP fell
to 0.5 fF and CMS sees 23.2 fF and 22.3 fF. The Cs/Cdac ratio of each side, from the capacitance
across the units alone, is 1.5007 (x) and 1.4996 (y).

The extracted Cf carries 4.7 fF a side (0.7% of Cf) more from its top-plate straps than Cdac
carries in proportion, so the step per bit against the drawn ratio Cdac/Cf reads about half a
percentage point lower on the extracted core (-0.67% at tt, whole ``signoff run`` of
``signoff/iron_sieve.toml``) than on the schematic (-0.16%). Cf scales the integrator swing
only, and the signatures follow Cs/Cdac.

Bit readout at the window boundaries
------------------------------------

The first version of the boundary readout in the tone decks took the bit as valid only when D
read at or above 0 V. D low sits a fraction of a millivolt below ground, so every -1 bit printed
as 0, and the model restarted from those boundaries fed back no DAC packet in its first sample.
The first ``agree`` trial at tt on the extracted core then read 2 counts on both signatures. The
readout now starts from a sentinel of -100 V and accepts any level above -50 V, and
``tests/test_read_boundaries.py`` reads both bit values and a missing D from a synthetic deck.
With the bits read correctly the model agrees with the transistors to 0 counts at tt
(``signoff sim`` of ``agree``), with a residue-corrected difference of 0.04 count.

Model parameters from the block benches
---------------------------------------

``model/blocks.py`` runs four short decks of the held core at the corner (loaded gain and
feedback factor, a full-scale step, the phi2 ``.noise``, the OTA offset) and the comparator
bench. At tt on the extracted core (``signoff sim`` of ``hd3``) the loaded OTA gain is 1723 and
the feedback factor in phi2 is 0.477, 13% below the 6/11 of the capacitor units, because the
summing node also carries about 160 fF of switch, wiring and OTA input capacitance. The leak
(1 - beta)/(beta A) is then 6.4e-4 a sample. The step settles with a time constant of 9.7 ns
after slewing at 22.6 V/us, which leaves an error of about 1e-18 of a full-scale packet at the
end of a 423 ns phi2. The output also jumps about half a step the wrong way when the phase
opens, which the model leaves out, since it moves the slewing time by about 12 ns and the
error stays far below a count.

The noise is an estimate. ngspice has no periodic noise analysis, so the phi2 part comes from
``.noise`` of the core held in phi2 (456 uV rms differential at the output, 100 Hz to 10 GHz)
and the phi1 sample of the input is computed, not simulated, as kT(Cs + Cdac)/Cf^2 a side
(107 uV at 27 C). A pin-level ``.noise`` of the phi1 sample was tried and abandoned because the
reset of the DAC capacitors closes through VCM inside the core, out of the pins' reach. The sum
is 1.8e-3 of a DAC step a sample, which moves no signature of M = 2.

Fault that moves a model figure
-------------------------------

Offsets are removed by the half-window flip, so the planted model fault acts on the loaded gain.
A width and length swapped on the lower device of the pmos cascode-gate pair (w = 1, l = 0.42
for w = 0.42, l = 1) took the gain to 34.7 dB at tt (``ota_loop`` on a copy). Its leak of 1.5% a
sample moves the worst third-harmonic error only to about -5% in the model, inside the 10% of
the row, so that slip would pass unseen by the model's rows and is caught by ota_dc_gain alone.
The planted fault instead joins the upper device's source to VDDA, which leaves VCP one
gate-source voltage below the rail. The gain falls to 16 to 18 dB over the corners, the leak
rises to 0.16 a sample and ``hd3`` reads -98.9% at tt.

Overload study inside the hd3 bench
-----------------------------------

The overload study was moved into ``hd3`` to share its block benches. Under the planted fault
``pmos_cascode_gate_on_rail`` the OTA's gain falls to about 17 dB, and the study then stopped
``hd3`` with an error: first the swing bench, whose output still moved by 3 mV in its last phi2,
and, once that was caught, the onset sweep at ff_cold, which found no clean onset. ``hd3`` exited
with an error, the third-harmonic row that the fault must fail read no value, and the fault check
of the clean-clone CI runs on 911f7c9 and b6d1be0 failed. ``hd3`` now prints its own figures first
and runs the swing bench and the study in one guarded step. When either fails, the overload rows
get no figures, which fails them, and the third-harmonic rows keep theirs. ``signoff sim`` of
``hd3`` at tt on a patched copy then missed third_harmonic at -98.9%.

Detailed routing of the sequencer with the flags in the word loop
-----------------------------------------------------------------

The overload flags were once written in the same ``always_comb`` loop as the stored words, the
same logic as the separate loop of the flags. The clean-clone CI run on d65254a failed its spec
check, and ``signoff sim`` of ``sequencer_flow`` alone on that sequencer ran out of its 20 minutes
with the detailed router at 4 violations. A run of ``python3 flow/run.py`` outside signoff showed
the course. The stock detailed router, whose pass had ended at 0 violations in about 6 minutes on the
separate loop (CI run on 49da5a7), was left with 4 and then 2 violations on the new netlist and was
still in its 27th iteration at about 16 minutes, about 2 minutes a stubborn-tiles iteration; the
bench is allowed 20 minutes. The run was stopped there. The flags went back to their own loop, the
planted fault ``flag_not_cleared_by_start`` with them. The routing margin of the floorplan (40%
utilisation, placement density 0.6) was not changed, so a later change of the sequencer may
meet the same limit.

Run time of the long benches
----------------------------

The long decks (``tone``, ``zero``, ``agree_225``, ``dual_tone``, ``dual_crosscheck`` and
``dual_zero``) each simulate about 600 clocks of the extracted core, and together they took about
158 of the 215 CPU-minutes of a clean-clone CI in the previous release. The tone deck at tt
(expanded from a ``signoff sim`` of ``tone``, run alone with ``rusage all``) takes 285,199
timepoints over its 599 clocks, 476 a clock, of which 77,827 (27%) are rejected, and 1,063,380
Newton iterations. Of its 544 s of analysis, device evaluation takes 381 s (70%), factoring 86 s,
solving 21 s and truncation 21 s.

Profile over one clock
~~~~~~~~~~~~~~~~~~~~~~

A copy of the same expanded tone deck, stopped after 52 us (60 clocks), was run at tt with
``rusage all`` and its accepted timepoints were binned by their place in the clock. It took
28,587 timepoints, of which 7,852 (27%) were rejected, and 106,487 Newton iterations. Device
evaluation took 58% of the analysis, factoring 12%, truncation 4% and solving 3%. ngspice does
not break down the remaining quarter, which is spent outside these four, where the event-driven
part of the XSPICE devices runs among other bookkeeping.

About 344 points a clock are accepted, and 90% of them fall within 20 ns after one of the two
CLK edges. The median events of a clock, counted from the rising edge, are phi2 falling at
6.6 ns, the comparator's strobe at 14.8 ns, phi1 rising at 15.1 ns, D at 15.2 ns and the delayed
phi1 at 17.8 ns (about 144 points in these 20 ns), and from the falling edge at 434.3 ns, phi1
falling at 440.5 ns, phi2 rising at 449.2 ns and the delayed phi2 at 451.8 ns (about 139 points).
The quiet part of each half clock is crossed in about 12 points at the 20 ns tmax. CHOP changes
at most once a clock, and the readout bridges only after done. The time therefore goes to the
non-overlapping clock edges and the comparator's regeneration, each resolved at every clock,
and to device evaluation at each of those points.

Settings tried
~~~~~~~~~~~~~~

ngspice 45 sets trtol to 1 in any deck with XSPICE devices and ignores ``option trtol``, and only
the variable ``xtrtol`` overrides it. ``option bypass=1`` skips the evaluation of a device whose
terminal voltages have not moved since the last iteration. Neither changes a device, a source
or what a row reads. On the 52 us copy at tt, run side by side, bypass kept the same 28,587
timepoints and cut device evaluation by 24%, and ``xtrtol`` 2 cut the accepted points from 344
to 259 a clock. Bypass with ``xtrtol`` 2 took 0.67 of the time as built, the same with a tmax
of 50 ns 0.65 (19,793 timepoints), and bypass with ``xtrtol`` 3 0.67.

A setting can't be judged by raw counts or boundary states. A bit decided within a hair of the
threshold flips, the trajectory moves by a whole DAC step and a signature by 2 to 4 counts, while
the residue-corrected figures move by hundredths. A setting is therefore taken only where, at
every corner that a deck runs, the residue-corrected fundamental stays within 0.05% (absolute)
of the run as built, every residue-corrected signature (the zero decks' and the model
agreement's) within 0.2 count, and every row stays met. ``make numerics`` runs bypass alone,
``xtrtol`` 2 alone and both, beside a run as built, at every corner of every long deck, six runs
at a time, and judges each run against the run as built at its corner. Each variant is a copy
of the project whose ``benches/include/transient_options.spice`` carries that variant's lines
and no other. The CPU time is user plus system time of ``signoff sim`` and every simulator it
waited for, block benches included for the command benches ``tone`` and ``agree_225``. The runs
shared the machine with each other, so a ratio holds to about a tenth.

The table gives each long deck at each of its corners. The first column holds the run as built
(CPU time, raw signatures), and each other column the CPU time of the setting as a ratio of it,
the raw signatures where they moved, and the verdict. The runs are ``make numerics`` on
2026-12-24 (``numerics/run.py --jobs 6``), with the core simulated from its extracted layout and
the other blocks from their schematics, on commit f109771, before the overload flag's bridge and
reads were added to the decks.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - As built: CPU (s), I11, I21
     - Both
     - bypass alone
     - xtrtol 2 alone
   * - ``dual_crosscheck``
     - tt
     - 2181, 120, -68
     - 0.64, I21 -64, passes
     - 0.70, passes
     - 0.65, passes
   * - ``tone``
     - tt
     - 889, 120, -68
     - 0.67, I21 -64, passes
     - 0.83, passes
     - 0.80, passes
   * - ``tone``
     - ss_hot
     - 875, 120, -68
     - 0.69, passes
     - 0.77, passes
     - 0.75, I11 124, I21 -64, passes
   * - ``tone``
     - ss_cold
     - 1042, 120, -68
     - 0.67, I21 -58, fails (row model_agreement_i21 missed; row fundamental_gain missed; ``a1_gain_error_pct`` -3.3215; ``di21_corrected`` -10.0159)
     - 0.62, I21 -64, passes
     - 0.63, I11 110, I21 -56, fails (row fundamental_typical missed; row fundamental missed; row model_agreement_i11 missed; row model_agreement_i21 missed; row fundamental_gain missed; ``a1_gain_error_pct`` -10.4863; ``di11_corrected`` +10.0110; ``di21_corrected`` -7.9996)
   * - ``tone``
     - ff_cold
     - 1004, 120, -64
     - 0.77, I21 -68, passes
     - 0.67, passes
     - 0.80, passes
   * - ``agree_225``
     - tt
     - 964, -100, 92
     - 0.69, I21 96, passes
     - 0.70, passes
     - 0.75, passes
   * - ``agree_225``
     - ff_cold
     - 997, -100, 96
     - 0.76, I21 92, passes
     - 0.78, passes
     - 0.88, passes
   * - ``zero``
     - tt
     - 858, 0, 0
     - 0.69, passes
     - 0.78, passes
     - 0.74, passes
   * - ``zero``
     - ss_hot
     - 770, 0, 0
     - 0.73, passes
     - 0.75, passes
     - 0.74, passes
   * - ``zero``
     - ss_cold
     - 822, 0, 0
     - 0.64, I11 2, I21 -2, fails (``i11_corrected`` +2.0073; ``i21_corrected`` -1.9722)
     - 0.75, passes
     - 0.75, passes
   * - ``zero``
     - ff_cold
     - 757, 0, 0
     - 0.74, passes
     - 0.79, passes
     - 0.88, passes
   * - ``dual_tone``
     - ss_hot
     - 816, 120, -64
     - 0.66, passes
     - 0.77, passes
     - 0.77, I21 -68, passes
   * - ``dual_tone``
     - ss_cold
     - 1071, 120, -68
     - 0.63, I21 -60, fails (row dual_fundamental_gain missed; ``a1_gain_error_pct`` -2.6928)
     - 0.66, I21 -64, passes
     - 0.70, I11 108, I21 -58, fails (row dual_fundamental missed; row dual_fundamental_gain missed; ``a1_gain_error_pct`` -9.7669)
   * - ``dual_tone``
     - ff_cold
     - 1076, 120, -64
     - 0.75, I21 -68, passes
     - 0.68, I21 -68, passes
     - 0.74, I21 -68, passes
   * - ``dual_zero``
     - ff_cold
     - 1132, 0, 0
     - 0.73, passes
     - 0.63, passes
     - 0.66, passes

The largest moves of the runs that passed were 0.036% on a fundamental and 0.050 count on a
residue-corrected signature for bypass, both well inside their limits. Raw counts moved by
quantization in several runs of every setting, by 4 counts at most where the setting passed.

``xtrtol`` 2 fails at ss_cold, alone and with bypass, in the tone, the dual tone and (with
bypass) the zero deck. Alone it read the tone as 110 and -56 for 120 and -68, which the model
restarted from the run's own states does not follow (residue-corrected agreement of +10.0 and
-8.0 counts), and with bypass the zero deck read I11 = 2 and I21 = -2, with residue-corrected
signatures of +2.0 and -2.0. A copy of the tone deck with both settings at ss_cold, saving D,
CLK, CHOP and the integrator's output, shows the mechanism. The charge integrated in each sample
agrees with the run as built within 0.013 DAC step, and D read in each phi2 gives 120 and -68
in both runs. In 58 of the 600 clocks, however, D crossed mid-rail about 9 ns after the falling
edge of CLK, where every one of the 315 crossings of the run as built lies 17 ns to 43 ns after
the rising edge, after the strobe. The sequencer takes D on that falling edge, so in those
clocks it counted the bit before the one that the DAC fed back, and the signature moved while
the integrator did not. The looser truncation probably left the StrongARM at its slowest corner
unresolved within the strobe, so that its latch took a value only when the comparator was reset.
The comparator's internal nodes were not saved, so this was not confirmed.

Bypass alone passes at every corner of every long deck, and the long decks run with
``option bypass=1`` and keep trtol 1 (``benches/include/transient_options.spice``). Over the 14
runs the setting took 0.72 of the CPU time as built (10,969 s against 15,255 s), from 0.62
(``tone`` at ss_cold) to 0.83 (``tone`` at tt). The aim of two thirds is reached by 3 of the 14
runs (``tone`` at ss_cold, ``dual_zero`` at ff_cold and ``dual_tone`` at ss_cold) and missed by
the other 11, ``tone`` at ff_cold narrowly (0.672). The README gives the CPU time of every bench in
the clean-clone CI run with this setting and the budget that follows from it.

Next lever
~~~~~~~~~~

With device evaluation cut by bypass, the time goes to the count of timepoints, and 90% of them
resolve the clock generator's edges and the comparator's regeneration. The lever that the
profile points to next is that count, which ``xtrtol`` 2 cuts from 344 to 259 accepted points a
clock. Beside the run as built it took 0.63 to 0.88 of the CPU time alone (0.74 over the 14
runs) and 0.63 to 0.77 with bypass (0.69 over the 14 runs). Beside bypass alone (0.72 over the
same runs) the pair saves only about 4% more (0.69 / 0.72 = 0.96), about 6 of the long decks'
155 CPU-minutes in the CI run on 49da5a7, so this lever alone does not bring the projection under
200 CPU-minutes; no transient setting measured here does. It can be taken only once the
comparator's decision is kept resolved at ss_cold, for example by a breakpoint at each strobe,
which holds the step short through the regeneration alone. This was not tried. The tmax of the
quiet half clocks is a lesser lever: 50 ns for 20 ns took the 52 us copy from 0.67 to 0.65.

Tone generator
--------------

Three faults were met while the generator was built, all on the schematic. Figures without another source are from the clean-clone CI run on adaeaac, schematic.

* A string of 0.35 um by 1 um units met the rounding targets, but the kit's mismatch of so short
  and narrow a unit (head and body drawn apart for each unit) put the worst of 20 seeds near
  -54 dBc (the kit's mismatch figures drawn in ``sizing/tone_string.py``, not simulated), against the
  -60 dBc of the seeds row. ``sizing/tone_string.py`` draws the kit's
  figures for 200 sets of 20 seeds, and units of 1.41 um by 6 um read -66.9 dBc on the median
  set's worst seed. The bench ``tone_taps`` then read -65.4 dBc on its worst of 20 at tt.
* The output buffer with a 7 um output sink did not recover from the sampling kick (about
  6 mV) inside 300 ns at 0.65 V (transients of the buffer alone while it was sized, schematic,
  not kept as a bench), where the 100 kOhm load takes 2 uA from the output device.
  The sink is 8 um, which brings the kick inside phi1 at every corner (329.5 ns after phi1
  starts at ss_hot, bench ``tone_generator``) and costs 13.3 uA a buffer at tt (bench ``tone_buffer_loop``) against
  the 12 uA first planned. The generator stays at 26.7 uA against its 30 uA.
* The bench ``tone_generator`` loads the generator with the sampling network's schematic. With
  the core extracted, the netlist that the sign-off supplies holds no ``sieve_chopper``
  subcircuit, and the first run stopped on an unknown subcircuit. The bench's command adds the
  chopper's schematic when the netlist lacks it.

The generator's deck runs with a 5 ns step limit, so the 0.4 mV band of the settling row is
resolved, and with the long decks' transient options (KLU and bypass). Three copies of ``signoff
sim`` of ``tone_generator`` at tt, run side by side on commit f58c156 (a state of the work whose
commit is not in the history, as the next section says) with the core extracted, took 731 CPU
seconds as built without those options, 512 s (0.70) with them and 450 s (0.62) with them and a 10
ns step limit. The amplitude read -0.0239%, -0.0247% and -0.0245%, the worst harmonic -75.23,
-75.57 and -75.02 dBc, the settling margin 125.5, 122.5 and 120.5 ns and the pair error 0.0076%,
0.0093% and 0.0094%. The options were taken, since every figure moved by less than one step of the
time grid or a few tenths of a decibel; the 10 ns limit was not, since it doubles the grid on
which the settling margin is read.

Drawn comparator, clock generator and bias network
--------------------------------------------------

The comparator, the clock generator and the bias network are drawn by their own scripts in
``layout/`` and signed off each in its own configuration (``signoff/sieve_comparator.toml``,
``signoff/sieve_clockgen.toml``, ``signoff/sieve_bias.toml``), which passed DRC, LVS and
extraction and its rows at every corner. The figures below are from those sign-off runs on the
extracted blocks, beside ``signoff sim`` of the same bench on the schematic, on 2026-12-25, with
the files of commits bec7ecf, 9fce7f6 and 456f75c.

The commits named in this section, apart from ee30318, were states of the drawing's work whose
commits are not in the project's history: the work came into the history in the commits that
follow c56ffea, where the bias network's script also came to take its devices from its
schematic (Planted faults on the drawn blocks). Those runs were made and are reported as they
were; their trees are not kept.

Operating point of the loop benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the four blocks extracted, ``ota_loop_dual`` found no operating point at ff_cold in the
clean-clone CI run on b95675d: dynamic and true gmin stepping and source stepping failed, the
transient operating point stopped on too small a timestep, and the bench ran until its time-out.
Its sixteen held copies (eight cores with their environment, eight load cores) already needed
gmin stepping on the schematic. The same deck converged with either the comparator or the bias
network taken back to its schematic, so the drawing did not break a circuit, and the operating
point had been found only by chance. The first repair gave every node 1e12 ohm to ground
(``.option rshunt=1e12``): ff_cold then converged (``signoff sim``: 63.79 dB, 76.97 degrees and
87.57 degrees), but the next clean-clone CI run, on 88ee7e5, found no operating point at tt, and
it was stopped. ``.option itl1=1000`` with ``gminsteps=100`` failed at tt and ff_cold as well.
The loop benches now solve with KLU (``.option klu``), as the long decks do, and no shunt.

Idle run of the tone generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same CI run on b95675d the bench ``tone_generator`` at tt wrote its wave after 8.5 minutes
and then did not finish the idle run (ENT held low, a second transient in the same ngspice
process and co-simulation) before the command's 30-minute time-out; the other three corners
finished. The same expanded deck, run alone afterwards, finished both transients in 327 s of
analysis, and its idle run alone in 31 s, so the stall was not reproduced and its cause is not
known. The idle run is now a deck of its own (``benches/tone_generator_idle.sp``, on the same
circuit include), so each ngspice process of the bench runs one transient from its own
operating point, as every other deck does. Started from its own operating point rather than
after the period, it reads 0.068 uA at tt (``signoff sim`` on 88ee7e5) against 0.012 uA before,
against the limit of 1 uA.

Planted faults on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run on eb46e64 two of the analyzer's six planted faults were not caught:
the DAC switch drives on D alone (a patch of the clock generator's schematic) and the pmos
cascode-gate pair with its source on the rail (a patch of the bias network's schematic). Both
rows ran on the extracted blocks, built from the unpatched layouts, so neither patch reached the
simulated netlist. A slip in the design now lies in the schematic and the layout alike: the
clock generator's script takes its connections from its schematic, so its fault rebuilds the
layout (``build = "make layout"``), and the build of that GDS now depends on the schematic as
well; the bias network's script then listed its devices itself, so its patch changed the same
device in both files. Both drawn blocks stay LVS-clean under their patch (``signoff run --only
lvs`` on a patched copy). In ``signoff run signoff/iron_sieve.toml --only faults`` on the changed
files, ``dac_gated_in_phi1`` read 14 at every corner and ``third_harmonic`` -100% to 112%,
against 0 and 10%, and the clean-clone CI run on fb61391 caught all six.

A table of devices kept beside its schematic lets a slip in one file pass unseen until LVS, and
lets a planted fault patch one file and miss the other. The bias network's script now reads its
devices and nets from its schematic through the reader it shares with the clock generator's
(``read_schematic`` in ``layout/transistors.py``), its GDS is rebuilt when the schematic
changes, and its fault patches the schematic alone. The GDS files of both scripts before and
after the change, and the bias network's GDS under the old patch of both files and under the
new patch of the schematic, were compared polygon by polygon and label by label on their
flattened cells, and each pair is the same. The core's script keeps its own table of totals and
fingers, since its schematic is a hierarchy of subcircuits that this reader does not expand.

Comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis (mV)
     - Wrong decisions
     - Offset (mV), extracted / schematic
     - Decision (ns), extracted / schematic
     - Kickback (mV), extracted / schematic
   * - tt
     - 0
     - 0
     - 0 / 0
     - 2.68 / 0.59
     - 5.06 / 4.93
   * - ss_hot
     - 0
     - 0
     - 0 / 0
     - 3.72 / 0.82
     - 4.79 / 4.85
   * - ss_cold
     - 0
     - 0
     - 0 / 0
     - 4.56 / 0.96
     - 4.45 / 4.38
   * - ff_cold
     - 0
     - 0
     - 0 / 0
     - 2.03 / 0.43
     - 5.36 / 5.00

The bench reads the trip points on a ramp of 0.5 mV a decision, so the hysteresis is a multiple
of 0.5 mV and the offset a multiple of 0.25 mV. The decision is about 4.6 times slower on the
extraction, because the latch outputs run along the channel's met2 tracks (21.7 fF each). No row
judges it, and 4.6 ns at ss_cold is small against the 434 ns half clock, but the decision moves
within the clock, which the comparison of the long decks below covers.

* The first drawing placed the input pair as ABBA (eight 0.5 by 0.5 fingers). It read an offset
  of -2 mV and 2 wrong decisions at tt and ss_cold. The outer drain columns of ABBA sit beside
  the dummies and the gate lanes and carried 0.4 to 0.6 fF more than the inner ones, and the
  same netlist with each capacitance averaged with its mirror image read 0 mV. The pair is now
  two identical diffusions, each one INP and one INN finger around a shared tail column
  (INP INN INP INN), which maps onto itself under the mirror with the names swapped, so every
  drain has one inner and one outer column.
* A channel fed from the top is not symmetric by itself. A stub crosses only the tracks above
  its own, supply stubs that ended at the VSSA track crossed latp's track but not latn's, and a
  shield tied at the left end alone lengthened the VSSA tracks on one side. Together they gave
  about 0.1 fF of imbalance and +1 mV of offset. The tracks of the matched nets are now ordered
  mirror-wise about a supply track, every stub of a group runs to the group's lowest track and
  the shields are tied at both ends. latp carries 21.703 fF against 21.700 fF on latn, and the
  offset reads 0 mV at every corner.

Clock generator
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap (ns), extracted / schematic
     - Phase 2 to 1 gap minus phase 1 to 2 gap (ns), extracted / schematic
   * - tt
     - 7.16 / 6.07
     - 0.502 / 0.466
   * - ss_hot
     - 11.86 / 10.24
     - 0.719 / 0.664
   * - ss_cold
     - 12.27 / 10.54
     - 0.770 / 0.705
   * - ff_cold
     - 4.33 / 3.61
     - 0.352 / 0.329

The drawn wiring and the MIM surrounds lengthen the gap by 17% to 20% at every corner, and the
smallest gap rises from 3.61 ns to 4.33 ns at ff_cold. The row reads the smaller of the two
gaps; their difference was read from a copy of the bench that prints both, which is not kept.
Each phase 1 delay node is within 0.1 fF of its phase 2 twin (16 to 17 fF each).

* P2 goes on to the chopper latch and P2D to the DAC gates, and P1B to the strobe, so those
  lines leave their own row for the shared middle row, and the first placement widened the
  difference of the two gaps. The gates on those nets now sit nearest the risers, with the
  clock buffer last, which took P2 from 24.6 fF to 22.0 fF and P2D from 35.1 fF to 30.1 fF. The
  drawing adds 0.02 to 0.07 ns to the schematic's own difference of 0.33 to 0.71 ns.

The planted fault ``clockgen_gap_unit_open`` leaves out the strap of the second phase 2 delay
unit's top plate, so that capacitor floats. LVS catches it (47 nets in the layout against 46).
The gap row would likely not: one delay unit less still leaves the ff_cold gap above 2 ns.

Bias network
~~~~~~~~~~~~

The bias network's row is the largest excursion of any bias line about its own average over
clocks 6 to 10 while one running modulator (core, comparator and clock generator from their
schematics) loads the lines, at most 10 mV. VBCM is sampled onto the refresh capacitors as phi2
ends and reaches the output common mode one to one, and the loop bench allows the output common
mode 10 mV. The DC figures printed beside it are the supply and input currents of the network.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst line (mV)
     - VBN
     - VCN
     - VBP
     - VCP
     - VBCM
     - Bias supply (uA)
   * - tt
     - 8.28
     - 1.78
     - 6.54
     - 0.47
     - 6.13
     - 8.28
     - 15.82
   * - ss_hot
     - 7.62
     - 2.41
     - 5.47
     - 0.44
     - 7.62
     - 6.06
     - 15.35
   * - ss_cold
     - 6.17
     - 1.94
     - 3.87
     - 0.69
     - 6.17
     - 4.03
     - 14.92
   * - ff_cold
     - 7.93
     - 1.32
     - 3.53
     - 0.59
     - 5.73
     - 7.93
     - 16.15

The schematic without its former wire loads reads 11.98 mV at tt, so the drawing moves the
figure. The peak depends on the integrator state that the bits set and moves by about 1 mV with
the step limit (6.96 mV at 5 ns and 8.28 mV at 1 ns at tt), so the margin at tt is 1.7 mV.

* A first row read each line's settling after IBIAS steps on, once a clock at the end of phi2.
  The lines settle to 1% in 230 to 300 ns at tt, under one clock, so a reading once a clock
  cannot resolve it, and a continuous 1% band is broken by the switching kicks (VBCM rose
  115 mV in the first phi2 after start). The row is the disturbance under a running modulator.
* A bench that held CLK low, to read the settling without ripple, let the OTA outputs fall to
  about 0.06 V. With the clock stopped the switched-capacitor common-mode loop holds no common
  mode, so that load was not the analyzer's. It was dropped.
* On the first drawing VBCM moved by 11.2 mV at ff_cold and 8.15 mV at tt, because the drawn
  line carried only about 14 fF of wiring. The lines now run between grounded met2 shields,
  VBCM 2 um and VCN and VCP 1 um wide under a grounded met3 cover, and VBCM carries 38 fF.
* The via2 cuts that tie the met3 cover down first lay along the VSSA track past its end, and
  both DRC decks flagged the cut enclosure (via2.4). The cuts now sit on the last shield, which
  runs the whole length of the channel.
* With a 5 ns step limit ss_hot took about 2,555 timepoints against 9,500 at tt, and its line
  figures moved by up to 15% with a 1 ns or 0.5 ns limit. The bench steps at 1 ns at every
  corner.

Transient settings with the blocks drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make numerics CORNERS=tt`` ran the long decks at tt with all four blocks extracted, on commit
b95675d, three runs at a time beside a clean-clone CI run on the same machine. The variants
``both`` and ``xtrtol`` were stopped after they started, except ``both`` of ``dual_crosscheck``,
to leave the machine to the CI run; their rows read "run failed" in the tool's table and are not
results. Bypass, the setting the long decks use, holds every residue-corrected figure at tt.

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting
     - CPU (s)
     - Ratio
     - I11, I21
     - Corrected fundamental (%)
     - Corrected signatures
     - Verdict
   * - dual_crosscheck
     - as built
     - 2113
     - 1.00
     - 120, -64
     - -0.0261
     - -0.0001, 0.0006
     -
   * - dual_crosscheck
     - bypass
     - 1635
     - 0.77
     - 120, -64
     - -0.0125
     - 0.0022, -0.0010
     - passes
   * - dual_crosscheck
     - bypass and xtrtol 2
     - 1413
     - 0.67
     - 120, -64
     - -0.0258
     - -0.0038, -0.0016
     - passes
   * - tone
     - as built
     - 913
     - 1.00
     - 120, -64
     - -0.0256
     - -0.0142, 0.0657
     -
   * - tone
     - bypass
     - 759
     - 0.83
     - 120, -64
     - -0.0045
     - -0.0383, 0.0823
     - passes
   * - agree_225
     - as built
     - 872
     - 1.00
     - -100, 96
     - -0.0365
     - 0.0029, -0.0308
     -
   * - agree_225
     - bypass
     - 735
     - 0.84
     - -100, 96
     - -0.0160
     - 0.0269, -0.0462
     - passes
   * - zero
     - as built
     - 770
     - 1.00
     - 0, 0
     -
     - -0.0033, -0.0026
     -
   * - zero
     - bypass
     - 654
     - 0.85
     - 0, 0
     -
     - -0.0036, 0.0011
     - passes

The saving of bypass at tt (0.77 to 0.85) is smaller than on the schematic blocks, where the
same decks took 0.62 to 0.83 over every corner.

The long decks on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``numerics/drawn.py`` set the residue-corrected figures of every long deck at every corner it
runs, from a clean-clone CI run on b95675d with the four blocks extracted, beside the clean-clone
CI run on ee30318, where the comparator, the clock generator and the bias network were simulated
from their schematics (with their estimated wire loads) and the core from its extraction. Both
ran the long decks with bypass. No residue-corrected fundamental moved by more than 0.05% and no
corrected signature by more than 0.2 count, so no move needs a note of its own. The largest moves
are +0.034% of the fundamental of ``tone`` and ``dual_tone`` at ss_hot and 0.044 count of I21 of
``tone`` at tt. The raw I21 moved by 4 counts in seven places, both ways, where a state
within a fraction of a count of the threshold at a window boundary fell the other way.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Corrected fundamental (%), schematic / drawn
     - Corrected signatures, schematic / drawn
     - Raw I11, I21, schematic / drawn
   * - dual_crosscheck
     - tt
     - -0.0223 / -0.0125
     - 0.006 / 0.002, -0.008 / -0.001
     - 120, -68 / 120, -64
   * - tone
     - tt
     - -0.0087 / -0.0045
     - -0.054 / -0.038, 0.038 / 0.082
     - 120, -68 / 120, -64
   * - tone
     - ss_hot
     - 0.0318 / 0.0658
     - -0.103 / -0.136, 0.077 / 0.112
     - 120, -68 / 120, -68
   * - tone
     - ss_cold
     - -0.0010 / 0.0148
     - -0.040 / -0.076, 0.077 / 0.063
     - 120, -64 / 120, -68
   * - tone
     - ff_cold
     - 0.0396 / 0.0562
     - -0.118 / -0.138, 0.092 / 0.108
     - 120, -64 / 120, -64
   * - agree_225
     - tt
     - -0.0046 / -0.0160
     - 0.027 / 0.027, -0.068 / -0.046
     - -100, 92 / -100, 96
   * - agree_225
     - ff_cold
     - 0.0275 / 0.0460
     - 0.099 / 0.112, -0.075 / -0.099
     - -100, 96 / -100, 96
   * - zero
     - tt
     -
     - -0.009 / -0.004, -0.006 / 0.001
     - 0, 0 / 0, 0
   * - zero
     - ss_hot
     -
     - -0.004 / 0.002, 0.003 / -0.004
     - 0, 0 / 0, 0
   * - zero
     - ss_cold
     -
     - -0.003 / -0.003, -0.003 / 0.004
     - 0, 0 / 0, 0
   * - zero
     - ff_cold
     -
     - 0.000 / -0.000, 0.004 / -0.017
     - 0, 0 / 0, 0
   * - dual_tone
     - ss_hot
     - -0.0050 / 0.0288
     -
     - 120, -64 / 120, -68
   * - dual_tone
     - ss_cold
     - -0.0272 / -0.0008
     -
     - 120, -64 / 120, -68
   * - dual_tone
     - ff_cold
     - 0.0528 / 0.0626
     -
     - 120, -68 / 120, -64
   * - dual_zero
     - ff_cold
     -
     - -0.010 / -0.004, -0.009 / -0.001
     - 0, 0 / 0, 0
   * - loopback
     - tt
     - 0.0058 / 0.0014
     -
     - 140, 4 / 140, 4

The drawing costs CPU time: ``signoff sim signoff/iron_sieve.toml tone --corner tt`` run at the
same time on ee30318 (the three blocks as schematics) and on fb61391 (all four extracted) took
492 s and 574 s of ngspice analysis, 1.17 times, on 2026-12-25.

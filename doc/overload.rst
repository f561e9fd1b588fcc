Overload flag
=============

A tone above the input range of |B| + sum A_k at most 0.6 Vref drives the integrator into
saturation, and the signatures then read low with nothing else to show it. The sequencer therefore
flags overload for each window and each modulator, from the modulator's bits and the chopping
polarity of each sample alone. The rule is held in ``model/overload.py``, and its thresholds were
chosen with the modulator model, fed at each corner by the block benches and by a bench of the
integrator's swing.

Rule
----

For sample n of a window, d(n) is the bit counted for that sample (the comparator's decision on
the state that sample n left) and p(n) = q(n) = s_k(n) h(n) is the polarity with which the sample
was taken. Two counters run over the window:

- run(n) is 1 when n = 0 or d(n) differs from d(n - 1), and run(n - 1) + 1 otherwise.
- An edge is a sample e > 0 with p(e) different from p(e - 1). after(n) is n - e + 1 for the
  latest edge e at or before n, and 0 before the window's first edge.

The window is flagged when, at any sample n, run(n) >= RUN_LIMIT, or run(n) >= EDGE_RUN with
after(n) >= EDGE_CARRY and run(n) > after(n). The second clause is a run that carries on past an
edge of the chopping wave. Both counters and the flag restart with every window.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Value (bits)
   * - RUN_LIMIT
     - 30
   * - EDGE_RUN
     - 6
   * - EDGE_CARRY
     - 1

Runs alone can't separate the two cases at k = 3 and 4, because the chopping flips the input
every 24 and 18 samples and so bounds the runs in range and in overload alike. The edge clause
uses a difference that the chopping can't hide. In range, the state that a run has drawn toward
the threshold follows the flipped input on the first sample after the edge, so no run of more than
two bits crosses an edge. In overload the state sits at the swing when the edge comes, and one
sample is not enough to bring it back across the threshold. A carry of one sample is all that the
rule asks for, because in some 0.9 Vref windows at k = 3 the longest carry of a run of 6 or more
bits is exactly one. With EDGE_CARRY = 2, 4 to 6 of the 720 windows at M = 2 were left unflagged
at each corner, all of them at k = 3.

Swing bench
-----------

``model/decks/swing.sp`` holds the core with its clock generator, bias network and comparator load,
the input at VCM and CHOP high. D is held high for 12 clocks and then low for 22, changing in mid
phi1, so that every phi2 adds one DAC step (Cdac Vref / Cf = 0.267 V differential) the same way
until the OTA runs out of swing. The differential output is read at the end of phi2 in clocks 11,
12, 33 and 34. ``model.blocks.swing`` takes the end of each held run and refuses the run if an end
lies beyond 4 V (a failed measure keeps its starting value of -100 V), if both ends lie on one
side, or if either run moved by more than 2.5 mV in its last phi2. The model clips its state
symmetrically at the smaller of the two ends, in DAC steps. The clip is infinite by default, so
every other bench keeps its results exactly.

The table gives the swing at each corner, from the runs listed under Results. These figures are transistor figures of the extracted core, with the bias network, the
comparator and the clock generator simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - High (V)
     - Low (V)
     - Last move, high and low (mV)
     - Clip (DAC steps)
   * - tt
     - 1.704
     - -1.660
     - 0.07 and 0.02
     - 6.23
   * - ss_hot
     - 1.526
     - -1.514
     - 0.08 and -0.68
     - 5.68
   * - ss_cold
     - 1.560
     - -1.549
     - 0.02 and -0.02
     - 5.81
   * - ff_cold
     - 1.846
     - -1.731
     - 0.12 and 1.14
     - 6.49

Study
-----

The ``hd3`` bench runs the block benches and the swing bench once at its corner and, after its
own figures, builds the model with the corner's block parameters, offsets, seeded noise and clip, and runs each case
below as one window on each harmonic k = 0 to 4 in both the in-phase and the quadrature window.
Every case has a noise seed of its own.

.. list-table::
   :header-rows: 1

   * - Set
     - Cases
     - Windows
   * - In range
     - DC at +0.6 and -0.6 Vref from 5 start states, each harmonic j = 1 to 4 at 0.6 Vref at 12
       phases from 3 start states, 6 fixed and 100 seeded random mixes of B and A1 to A4 with
       |B| + sum A_j = 0.6 Vref, all at M = 2, and 4 of these signals at M = 4, 16 and 64 and 2 at
       M = 512
     - 2740
   * - Overload
     - 0.9 Vref fundamental at 24 phases at M = 2 and 6 phases at M = 4, each from rest and from
       either rail, and 2 phases at M = 512 from rest
     - 920

The in-range start states lie within +/- 1.9 DAC steps (1 + 1.5 x 0.6), the reach of the
in-range state. The bench also prints two figures for information. The onset is read over fundamentals rising from 0.60 to
0.90 Vref in steps of 0.01 at 4 phases, at M = 2 from rest. The smallest clip is the lowest of a
sweep from the corner's own clip down through 6.0, 5.75 and so on to 2.0 DAC steps, stopped at the
first clip at which a 0.9 Vref window at M = 2 from rest (12 phases) is left unflagged.

Results
-------

Every figure below comes from the model, fed by the block benches and the swing bench of the
same run. The runs are ``signoff sim signoff/iron_sieve.toml overload --corner C`` on 2026-12-24,
one corner at a time, with the core simulated from its extracted layout and the other blocks from
their schematics, made while the study was a bench of its own. The study was then moved into the
``hd3`` bench, to share its block benches, and ``signoff sim signoff/iron_sieve.toml hd3 --corner
tt`` printed the same figures and cases at tt. The other corners were not run again. At these corners the block benches read OTA offsets below 1 nV and comparator
offsets of 0 mV.

An in-range margin is the number of bits by which the largest in-range figure could grow without
setting the flag (the threshold less one, less that figure). An overload margin is the number of
bits by which the smallest overload figure could shrink and still set it (that figure less the
threshold). The overload runs are taken over the windows that no edge run flags, and the edge
runs and carries over those whose runs stay below RUN_LIMIT. The edge run is read at a carry of
EDGE_CARRY and the carry at a run of EDGE_RUN.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - In-range windows flagged (row ``overload_flag_in_range``, at most 0)
     - 0
     - 0
     - 0
     - 0
   * - 0.9 Vref windows not flagged (row ``overload_flag_at_09``, at most 0)
     - 0
     - 0
     - 0
     - 0
   * - Longest in-range run (margin)
     - 20 (9)
     - 20 (9)
     - 20 (9)
     - 20 (9)
   * - Shortest overload run (margin)
     - 56 (26)
     - 53 (23)
     - 54 (24)
     - 54 (24)
   * - Longest in-range edge run (margin)
     - 2 (3)
     - 2 (3)
     - 2 (3)
     - 2 (3)
   * - Shortest overload edge run (margin)
     - 19 (13)
     - 19 (13)
     - 19 (13)
     - 19 (13)
   * - Longest in-range carry (margin)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - Shortest overload carry (margin)
     - 1 (0)
     - 1 (0)
     - 1 (0)
     - 1 (0)
   * - Largest in-range state (DAC steps)
     - 1.906
     - 1.906
     - 1.903
     - 1.904
   * - Smallest clip that still flags 0.9 Vref (DAC steps)
     - 2.50
     - 2.50
     - 2.50
     - 2.50
   * - No window flagged up to (Vref)
     - 0.67
     - 0.67
     - 0.67
     - 0.67
   * - Every window flagged from (Vref)
     - 0.81
     - 0.81
     - 0.81
     - 0.81

The carry has no margin in whole bits at either end. The longest in-range carry is zero, which no
threshold can go below, and a carry of one is the shortest that some 0.9 Vref windows at k = 3
show. Its margin lies in the other two figures instead. No run of more than two bits crosses an
edge in range, and the carrying runs at 0.9 Vref last 19 bits or more. The flag at 0.9 Vref also
holds for a clip of 2.5 DAC steps, under half of the smallest corner's 5.68.

Each run prints the case that made each figure. At tt these were the following windows, all at
M = 2. At the other corners the same signals made them, in places at another phase or on another
window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Case at tt
   * - Longest in-range run
     - DC at -0.6 Vref, k = 0 in phase, from -0.9 DAC steps
   * - Shortest overload run
     - fundamental at 45 degrees, k = 0 in phase, from the low rail
   * - Longest in-range edge run
     - fundamental at 0.6 Vref and 0 degrees, k = 2 in phase, from -1.85 DAC steps
   * - Shortest overload edge run
     - fundamental at 15 degrees, k = 4 quadrature, from the low rail
   * - Shortest overload carry
     - fundamental at 0 degrees, k = 3 quadrature, from rest

As a bench of its own the study took 117 s to 151 s of CPU time a corner, of which the block
benches took 104 s to 135 s, on a loaded machine. Inside ``hd3`` it adds the swing bench and about
15 s of model time, and ``hd3`` at tt took 104.4 s of CPU time with it.

Transistor run at 0.9 Vref
--------------------------

``make overload_09`` runs ``signoff sim overload/overload.toml overload_09 --corner tt``, a copy of
the time-shared tone deck at 0.9 Vref (720 mV differential), 30 degrees and M = 2, through the
sequencer in Icarus. The configuration ``overload/overload.toml`` includes the sign-off
configuration and adds this bench alone, so the run stays outside CI. It was run once on
2026-12-24 at tt, with the core simulated from its extracted layout and the other blocks from
their schematics, and with the long decks' transient settings as they stood before the settings
of the design notes (Run time of the long benches) were taken.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - I11, I21 (counts)
     - 204, -116
   * - Amplitude read
     - 0.853 Vref (-5.19% of 0.9 Vref), 30.9 degrees
   * - Residue-corrected amplitude
     - 0.853 Vref (-5.18%)
   * - Overload flag of I11 and of I21
     - 1 and 1
   * - finished
     - 0, since a set flag fails it
   * - Largest differential output over the windows
     - 1.91 V and -1.87 V

Both flags are set, and the deck's finished condition, which every long deck shares, reads 0.
The residue-corrected amplitude is as low as the raw one, so the error is the integrator's
clipping and not quantization. The largest output exceeds the swing bench's 1.70 V and -1.66 V
because it is read at every timepoint, switching spikes included, where the swing bench reads the
settled end of phi2. The in-range side is held by every long deck at 0.5 Vref, each of which
finishes only with every flag it reads clear.

Not run
-------

The following were not run:

- a transistor run at 0.9 Vref at any corner other than tt, or at another k
- in-range windows that start from a rail, as after an overloaded window
- offsets of mismatch samples, since the corners are nominal
- M = 512 in overload from a rail, and window lengths between 64 and 512 in range

The noise of the model is the estimate from ``.noise`` and kT/C that the other model benches use.

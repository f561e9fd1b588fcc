Model of the dual configuration
===============================

The dual configuration holds two matched modulators, I and Q, on one bias network and one clock.
Each modulator reads a signature with its own gain g = Cs/Cdac, so that I1k = c A_k cos phi_k and
I2k = -c A_k sin phi_k with c = g M N (2/pi) / Vref and N = 144. The model of its modes is
``model/dual.py``. It runs each modulator through ``model/modulator.py`` with a circuit and a gain
of its own, and reads amplitude and phase with ``model/signatures.py`` at the design gain of 1.5,
as the analyzer does.

Modes
-----

Every window is run as the sequencer runs it, the second one starting on the sample after the
first one ends.

.. list-table::
   :header-rows: 1

   * - Mode
     - Windows
     - Modulator I
     - Modulator Q
   * - time-shared
     - two
     - in-phase, then quadrature
     - idle
   * - parallel
     - one
     - in-phase
     - quadrature
   * - cross-check
     - two
     - in-phase, then quadrature
     - quadrature, then in-phase

The cross-check gives each modulator both signatures of a harmonic. Their mean, signature by
signature, is the pair of a single modulator whose gain is the mean of the two, so the mismatch
cancels to first order. Their difference flags a failed modulator when it exceeds 8 counts (the
quantization bound of 4 counts in each) plus 1% of the mean, the budget of the gain mismatch.
This check holds only for a tone at exactly the 144th of the clock, such as the on-chip tone,
because the second window sees other tone periods than the first. The ratio of the two
amplitudes that the modulators read is the ratio of their gains.

A tone at (1 + e) times the 144th of the clock turns by 360 M e degrees against the square wave
in every window. The parallel mode loses only the average of that turn, a factor
sin(pi M e) / (pi M e), because both signatures come from the same periods. The time-shared mode
reads the cosine and the sine at angles a whole turn apart, so its amplitude error depends on the
phase of the tone. At M = 64 and e = 0.1% the turn is 23.0 degrees, the parallel reading is 0.67%
low at every phase apart from quantization, and the time-shared reading moves between -22.5% and
+17.2%.

Gain bench
----------

``model/dual_gain.py`` (bench ``dual_gain``) simulates ``model/decks/dual_gain.sp`` through the
corner header and the listed cells. The deck holds two cores, each a top-level instance with its
own clock generator, on one bias network, one set of references and one pair of input pins fed
through 1 kOhm a side. The listed core is simulated from its extracted layout. D is forced high
in the phi2 of even cycles, and CHOP is high for the phi1 of the same cycles, so that the input
steps against the DAC and each output stays within 0.27 V differential. The input is at VCM for
the steps of cycles 2 to 4 and 0.24 V differential for those of cycles 5 to 7. The run is 8 clocks
at reltol 1e-4.

Each state is read on the core's differential output at the end of phi2. Three successive steps,
weighted 1, -2 and 1 and signed by D, give the DAC step without a constant charge a cycle and
without its linear drift, which the start-up still leaves at a few parts in 1e4 of a step. With
S0 from the steps without input and S1 from those with it,

    Cs/Cdac = (S0 - S1) / S0 x Vref / Vin

where Vref and Vin are read on the pins. The OTA leak scales both steps alike and cancels to
first order. A gain outside 1.2 to 1.8, a DAC step outside 0.2 V to 0.35 V, or any missing,
repeated or failed reading stops the bench with an error.

The input steps against the DAC because the reading depends on the output swing. With the
input adding to the DAC step, so that the output swung to -0.38 V differential, the gain read
1.5017 in place of 1.4975 at tt. The cause of that difference was not found.

Note that the clock generator belongs in the deck. With one generator driving both cores the
two gains differed by 0.058% (sigma over 20 seeds), against 0.112% over 20 seeds with one
generator a core, because the phases of each generator carry its own mismatch.

The model figures take an ideal circuit for each modulator with the measured gain, because the
gain is all that the two cores differ by here. The tone is 0.5 Vref at M = 512, the sequencer's
longest window, where a signature is about 35,200 counts and the quantization bound is 0.011%.
Each figure is the worst of six tone phases (15, 60, 110, 165, 230 and 295 degrees).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Meaning
   * - ``gain_i``, ``gain_q``
     - extracted cores
     - Cs/Cdac of the cores of modulators I and Q
   * - ``gain_mismatch_pct``
     - extracted cores
     - 100 (gain_q / gain_i - 1)
   * - ``crosscheck_mean_error_pct``
     - model with the two gains
     - amplitude of the cross-check mean against a single modulator of the mean gain
   * - ``parallel_error_pct``
     - model with the two gains
     - the same for the parallel mode, printed

Off-frequency tone
------------------

The ``hd3`` bench also reads a 0.5 Vref tone 0.1% above the 144th of the clock at M = 64, with the
circuit that the corner's block benches give, the same for both modulators. It prints the worst
error over the five A1 phases of its other rows for the parallel mode
(``offtone_parallel_error_pct``) and for the time-shared mode (``offtone_timeshared_error_pct``).

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limits
     - Corners
   * - dual_gain_mismatch
     - ``dual_gain.gain_mismatch_pct``
     - -1% to 1%, 20 samples
     - tt
   * - dual_crosscheck_mean
     - ``dual_gain.crosscheck_mean_error_pct``
     - -0.1% to 0.1%, 20 samples
     - tt
   * - offtone_parallel
     - ``hd3.offtone_parallel_error_pct``
     - -5% to 5%
     - every corner

Results
-------

The gain figures come from ``signoff sim signoff/iron_sieve.toml dual_gain --corner tt -j 2``,
20 mismatch samples at tt, with the core extracted and the bias network and the clock generator
as schematics. The off-frequency figures come from ``signoff sim signoff/iron_sieve.toml hd3``
at each corner, with the block parameters of the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - ``gain_i``
     - 1.4961
     - 1.4994
     - 0.0010
   * - ``gain_q``
     - 1.4955
     - 1.4993
     - 0.0010
   * - ``gain_mismatch_pct``
     - -0.211%
     - 0.210%
     - 0.112%
   * - ``crosscheck_mean_error_pct``
     - -0.0118%
     - 0.0117%
     - 0.0086%
   * - ``parallel_error_pct``
     - -0.094%
     - 0.095%
     - 0.050%

The gains lie about 0.17% below 1.5 on the extracted core. The spread of the mismatch
is about a quarter of the 0.37% (sigma) that finding S2 of the design review assumed. The kit's MIM model gives a
7 um unit 4.7e-3 / 7, about 0.067% (sigma), which makes 0.061% for Cs/Cdac and 0.087% for the
difference of two cores, and the clock generators account for most of the rest. The cross-check
mean stays within the quantization of M = 512.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``offtone_parallel_error_pct``
     - ``offtone_timeshared_error_pct``
   * - tt
     - -0.810%
     - -20.49%
   * - ss_hot
     - -0.810%
     - -20.49%
   * - ss_cold
     - -0.806%
     - -20.49%
   * - ff_cold
     - -0.819%
     - -20.53%

The parallel figure is the 0.67% of the turn plus quantization at M = 64, and the time-shared
figure is set by the tone's phase of 305 degrees.

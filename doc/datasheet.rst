iron-sieve sine-wave analyzer
=============================

iron-sieve measures an 8 kHz test tone on chip for the built-in self-test of an audio-band signal
chain. It returns the DC level and the in-phase and quadrature signatures of the first four
harmonics, from which the amplitude and phase of each harmonic follow by plain arithmetic. The
fundamental of a 0.5 Vref tone is recovered within 5% in two tone periods a window. The IP
contains one fully differential first-order switched-capacitor sigma-delta modulator on 1.8 V
devices of SKY130, a StrongARM comparator, a non-overlapping clock generator, a cascode bias
network fed by one current, and a SystemVerilog sequencer with up/down counters. A dual
configuration adds a second matched modulator, which measures the in-phase and quadrature
signatures in the same window.

The method is that of *A Low-power Technique for Extracting the Main Characteristics of an
Analog Sine-wave Signal* (Ziabakhsh, Alavi Rad, Saberkari, Baradaran Shokouhi, 2008 IAJC-IJME
International Conference), Section II.

Operation
---------

The clock runs at 1.152 MHz, so a tone period holds N = 144 samples. The sampling switches
multiply the input by a square wave of period N/k samples (in phase) or by the same wave delayed
by N/(4k) samples (quadrature), and by -1 in the second half of the window. The counter adds
each bit of the modulator with the sign of the half it falls in. Over an even number M of tone
periods the signal adds in both halves and the modulator's own offset cancels. A measurement of
one harmonic is an in-phase window followed by a quadrature window of the same M, each started
at count 0 of a free-running sample counter, so the tone keeps its phase from window to window.

With x = B + sum A_k sin(k w t + phi_k), g = Cs/Cdac = 1.5 and c = g M N (2/pi) / Vref:

.. list-table::
   :header-rows: 1

   * - k
     - Square-wave period (samples)
     - Quadrature delay (samples)
     - In-phase signature I1k
     - Quadrature signature I2k
   * - 0
     - constant
     - none
     - g M N B / Vref
     - g M N B / Vref (a second DC window)
   * - 1
     - 144
     - 36
     - c [A1 cos phi1 + (A3/3) cos phi3]
     - c [-A1 sin phi1 + (A3/3) sin phi3]
   * - 2
     - 72
     - 18
     - c A2 cos phi2
     - -c A2 sin phi2
   * - 3
     - 48
     - 12
     - c A3 cos phi3
     - -c A3 sin phi3
   * - 4
     - 36
     - 9
     - c A4 cos phi4
     - -c A4 sin phi4

The amplitude is A_k = (pi/2) Vref sqrt(I1k^2 + I2k^2) / (g M N), and the phase of harmonic k
at the window's first sample is atan2(-I2k, I1k) + k pi/N, because each sampled half wave is
centred half a sample before the continuous one. The third harmonic leaks into the k = 1
signatures through the third harmonic of the square wave, so the fundamental is taken from
I11 - (M1/M3) I13/3 and I21 + (M1/M3) I23/3, with k = 3 measured over M3 periods.
``model/signatures.py`` holds this arithmetic.

Each signature carries at most 4 counts of quantization error (two half windows of at most 2).
With the 0.5 Vref tone and M = 2 a signature reaches about 138 counts, so the worst amplitude
error from quantization alone is 4.1%. The leak correction adds the error of the k = 3
signatures scaled by M1/(3 M3). k = 3 is therefore measured over at least 8M periods whenever it
corrects k = 1, which keeps the added error at 1/6 count. At M = 2 the 5% accuracy of the
fundamental holds for a tone whose third harmonic is below the quantization bound, about
-30 dBc (4 counts of I13 in 138). Longer windows lower the quantization error as 1/M.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function and operating value
   * - VDDA, VSSA
     - supply
     - 1.62 V to 1.98 V, 0 V
   * - INP, INN
     - in
     - tone around VCM, |B| + sum A_k at most 0.6 Vref differential
   * - VREFP, VREFN
     - in
     - 1.25 V and 0.45 V (Vref = 0.8 V), from a low-impedance source
   * - VCM
     - in
     - 0.85 V, common mode of the input, the DAC and the CMFB
   * - IBIAS
     - in
     - 5 uA into the pin
   * - CLK
     - in
     - 1.152 MHz, also the sequencer's clock (falling edge)
   * - CHOP
     - in
     - polarity of the next sample, from the sequencer
   * - D, DB
     - out
     - modulator bit to the sequencer

Sequencer registers
-------------------

The sequencer (``rtl/sieve_sequencer.sv``) takes start, sweep, the harmonic k (0 to 4), M (even,
2 to 512) and a readout address, and raises done once when its windows are finished. The single
configuration holds its mode input at 0 (time-shared). In a sweep it measures k = 0 to 4 in turn,
ten windows back to back. With sweep low it measures one k, and this serves the transistor
benches. Settings outside the ranges raise error and count nothing, and a start while busy is
ignored. The stored signatures are signed 18-bit values, read out one clock after the address:

.. list-table::
   :header-rows: 1

   * - Address
     - Signature
     - Address
     - Signature
   * - 0
     - I10
     - 1
     - I20
   * - 2
     - I11
     - 3
     - I21
   * - 4
     - I12
     - 5
     - I22
   * - 6
     - I13
     - 7
     - I23
   * - 8
     - I14
     - 9
     - I24

A word that no window has written since reset or the last accepted start reads -131072, which
no window can produce, and so do the unused addresses. A measurement of one harmonic takes 2 M N + 1 clocks from a start on
count 0 (0.5 ms at M = 2) and a sweep 10 M N + 1 clocks. The sequencer reference gives the timing
and the port list in full.

Dual configuration
------------------

``sieve_analyzer_dual`` holds two modulators (``sieve_modulator``, each a core, a comparator and
a clock generator), I and Q, on one bias network and one CLK. Both sample the same input. Each
has its own CHOP and D, and the sequencer serves both with the same netlist through its mode
input. A chip takes one configuration or the other, so no modulator is parked and no bias line
is switched. ``sieve_analyzer`` holds one modulator and has the time-shared mode alone.

.. list-table::
   :header-rows: 1

   * - MODE
     - Windows a harmonic
     - Measurement
   * - 0, time-shared
     - 2, 2 M N + 1 clocks
     - I1k, then I2k, on modulator I (the single configuration's mode)
   * - 1, parallel
     - 1, M N + 1 clocks
     - I1k on modulator I and I2k on modulator Q, from the same tone periods
   * - 2, cross-check
     - 2, 2 M N + 1 clocks
     - as parallel, then I1k on modulator Q and I2k on modulator I

With the time-shared windows a tone that is not exactly the 144th of the clock turns by 360 M
times its relative frequency error between the I and the Q window, so the parallel mode is the
one for a tone from outside the chip. The gain of each modulator is Cs/Cdac of its own core, and
the two differ by the mismatch of their capacitor arrays. The parallel mode carries that
difference into the amplitude and phase. The cross-check mode measures every signature on both
modulators. The mean of the two readings cancels the gain mismatch to first order, and their
difference flags a modulator that has failed, since quantization alone can make at most 8
counts of it at M = 2.

Ports added by the dual configuration:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - MODE[1:0]
     - in (sequencer)
     - 0 time-shared, 1 parallel, 2 cross-check, 3 refused
   * - CHOPQ
     - in
     - polarity of modulator Q's next sample, from the sequencer
   * - DQ, DQB
     - out
     - modulator Q's bit to the sequencer

The readout address is 5 bits wide. Addresses 2k and 2k + 1 hold I1k and I2k of the first window
(modulator I alone in time-shared mode, modulator I and Q in the other modes). Addresses 16 + 2k
and 17 + 2k hold the swapped window of the cross-check, I1k from modulator Q and I2k from
modulator I. Every word that no window wrote since the last accepted start reads -131072, so a
stale or missing word fails every row that reads it.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDDA
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 125 C
   * - Clock
     - 1.152 MHz (N = 144 for an 8 kHz tone)
   * - Input
     - |B| + sum A_k at most 0.6 Vref, common mode VCM
   * - Window length M
     - even, 2 to 512 tone periods

Overload flag
-------------

Above the input range the integrator clips and the signatures read low. At tt on the extracted
core a 0.9 Vref tone at 30 degrees and M = 2 reads 0.853 Vref (``make overload_09``). The
sequencer therefore flags overload for each window and each modulator, from the bits and the
chopping polarity alone, and stores the flag with the window's words. The output overload shows
the flag of the word at the readout address on the same edge as readout, and reset and every
accepted start clear it. A word whose flag is set must not be used.

A window is flagged when, at any sample, a run of equal bits reaches RUN_LIMIT, or a run of at
least EDGE_RUN bits carries on for at least EDGE_CARRY samples past an edge of the chopping
polarity. The sequencer reference gives the rule in full.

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

The thresholds were chosen on the model, fed at each corner by the block benches and clipped at
the swing of the integrator's own block bench (from 1.51 V at ss_hot to 1.85 V at ff_cold, differential, on the weaker side).
The rows below come from the ``hd3`` bench at every corner. The onset comes from the same runs, for
information.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at every corner (model)
   * - In-range windows flagged (DC at 0.6 Vref, tones and mixes, every k, M = 2 to 512)
     - 0 of 2740 (row overload_flag_in_range)
   * - 0.9 Vref windows not flagged (every k, M = 2, 4 and 512, from rest and either rail)
     - 0 of 920 (row overload_flag_at_09)
   * - Onset on a rising fundamental, M = 2
     - no window flagged up to 0.67 Vref, every window flagged from 0.81 Vref

Between 0.6 Vref and about 0.8 Vref a window may read with or without its flag, so the range
of the datasheet stays 0.6 Vref.

Tone generator
--------------

``sieve_tone`` makes the 8 kHz test tone from the analyzer's own clock, so its period is exactly
N = 144 samples. It feeds the signal chain, and in loopback the analyzer itself, which then
measures its own tone. A string of 394 identical res_high_po units (1.41 um by 6 um, about
1.66 kOhm each, 655 kOhm in all) runs from VREFN to VREFP through an enable switch. Each of the
73 levels VCM + (A/2) sin(2.5 n degrees), n = -36 to 36, A = 0.5 Vref, is taken at the nearest
unit boundary, so every level is a ratio of unit counts and the head resistance and temperature
coefficients of the units cancel in it. Levels 33, 34 and 35 round to the same boundary. The
unit count is chosen by ``sizing/tone_string.py``, which writes the string's netlist: rounding
alone leaves the amplitude 0.028% low and harmonics 2 to 7 at most -75.5 dBc.

Two binary trees of switches (PMOS above the string's middle, NMOS below it) take the upper and
lower tap of the level, and a sign crossing puts them on TONEP and TONEN, so the output is
differential around the string's middle. A unity-gain two-stage buffer (NMOS input pair,
Miller-compensated) drives each pin. The 7-bit code passes latches that are transparent in phi2
only, like CHOP, so the level never moves while the analyzer takes its sample at the end of
phi1. The sequencer sets the code from its free-running sample count, so every window sees whole
periods of the tone from phase 0 at its first sample.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - TONEP, TONEN
     - out
     - VCM +/- (A/2) sin, A = 0.5 Vref, into 100 kOhm to VCM and 10 pF a side
   * - ENT
     - in (sequencer)
     - generator on; off, it draws below 1 uA
   * - C6..C0
     - in (sequencer)
     - sign and level 0 to 36, changes on the falling edge of CLK
   * - PHI2
     - in (analyzer)
     - phase 2 of the analyzer's clock generator, which opens the code latches
   * - VBN
     - in (analyzer)
     - the analyzer's NMOS bias line, from which the buffers are biased
   * - VREFP, VREFN
     - in
     - the analyzer's references, the ends of the string

The analyzer samples each step once, at its settled value, and so sees the sine's samples
exactly. The staircase itself carries images at 143 and 145 times the tone (about -43 dBc),
which are left to the signal chain's anti-alias filter.

The figures below are from the bench ``tone_generator`` (the generator alone over one period,
loaded by 100 kOhm and 10 pF a side and by the schematic of the analyzer's sampling network
switching on the same clock, with the sequencer in Icarus) in the clean-clone CI run on commit
43ff685. The generator is a schematic, and the clock generator and the bias network that
feed it are extracted. The amplitude and harmonics come from the 144 samples at the falling edges of phi1.
The settling margin is the time from the last excursion beyond 0.1% of A (0.4 mV) of the value
at the end of phi1, after the step and the sampling kick, to the end of phi1, over the worst
clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Amplitude against 0.5 Vref
     - within 0.5%
     - -0.022%
     - 0.074%
     - -0.013%
     - -0.054%
   * - Worst of harmonics 2 to 7
     - at most -60 dBc
     - -75.2 dBc (H5)
     - -74.7 dBc (H5)
     - -74.0 dBc (H5)
     - -75.3 dBc (H5)
   * - Settling margin before phi1 ends
     - at least 0
     - 119.5 ns
     - 85.4 ns
     - 159.5 ns
     - 166.5 ns
   * - Kick settled after phi1 starts
     -
     - 306.4 ns
     - 334.5 ns
     - 259.5 ns
     - 262.5 ns
   * - Supply current, on
     - at most 30 uA at tt
     - 26.7 uA
     - 25.6 uA
     - 25.7 uA
     - 28.2 uA
   * - String current from VREFP, on
     -
     - 1.22 uA
     - 1.03 uA
     - 1.11 uA
     - 1.45 uA
   * - Supply and reference current, ENT low
     - below 1 uA
     - 0.068 uA
     - 0.086 uA
     - 0.056 uA
     - 0.074 uA
   * - Loopback, model at M = 512, worst of H2 to H4 read
     - at most -50 dBc
     - -69.9 dBc (H3)
     - -70.9 dBc (H3)
     - -69.9 dBc (H3)
     - -70.9 dBc (H3)

Over 20 mismatch samples of the string at tt (bench ``tone_taps``, operating points of the 73
taps, the same CI run), the worst of harmonics 2 to 7 reads -77.8 dBc to
-65.4 dBc against -60 dBc, with a tap sigma of about 0.22 mV. Units of 0.35 um by 1 um would
read about -54 dBc on the worst of 20 (``sizing/tone_string.py``, its own mismatch draw of the
kit's figures), which is why the wider, longer unit is used. The goal of -70 dBc is met at every
corner on the schematic and missed by the worst seeds.

Each buffer's loop in unity gain (bench ``tone_buffer_loop``, double injection between OUT and
FB, the same CI run) has a phase margin of 84.9 to 93.6 degrees against 60, the
worse of the load with and without the sampling capacitors, a crossover of 2.1 to 4.5 MHz and a
loaded DC gain of 62.6 to 69.8 dB (67.4 dB at tt), about 13 uA a buffer at tt.

In loopback (bench ``loopback`` at tt, the same CI run) the single configuration
measures its own tone at M = 2 on transistors, the core, the bias network, the comparator and
the clock generator extracted and the generator schematic, with the sequencer's loopback setting
on. It read I11 = 140 and I21 = 4, an amplitude of 0.5093 Vref, 1.88% above the 0.4999 Vref that
the string's taps are designed for (limit 5%), 0.001% with the boundary residues removed, and a
phase of -0.39 degrees against the 0 of the code.

.. image:: plots/tone_generator.png

The differential output over one period at tt with its 144 samples (upper), and the spectrum of
the samples (lower, the dashed line at -60 dBc), from the ``tone_generator`` run at tt of this
session (``model/tone_plot.py``). The lines above the seventh harmonic are the rounding of the
levels; the analyzer's k = 1 square wave takes them at 1/k of their level.

Results
-------

Every figure below comes from the whole ``signoff run signoff/iron_sieve.toml`` of a clean-clone
CI run on 2026-12-25 (commit 43ff685, the long decks under ``option bypass=1``), unless its row
says otherwise. The integrator core (chopper, DAC, OTA and the feedback capacitors), the
comparator, the clock generator and the bias network are simulated from their extracted
layouts, and the tone generator from its schematic, with the sequencer in Icarus through
d_cosim. The wire loads between the blocks of a modulator are estimates until the blocks are
placed together. Rows marked model come from the Python model, whose parameters are taken
at each corner from block benches of the same netlists in the same run. The corners are tt
(1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 12 12

   * - Row (bench)
     - Limit
     - Result
     - Corners
     - Source
   * - Fundamental, 0.5 Vref tone at 30 degrees, M = 2 (``tone``)
     - within 5%
     - -1.10% (tt, ff_cold), 0.30% (ss_hot, ss_cold)
     - all
     - extracted
   * - The same, boundary residues removed (``tone``)
     - within 0.9%
     - -0.005% to 0.066%
     - all
     - extracted
   * - Fundamental at 225 degrees (``agree_225``)
     - within 5%
     - 0.81% (tt and ff_cold)
     - tt, ff_cold
     - extracted
   * - I11 and I21 with zero input, M = 2 (``zero``)
     - within 4 counts
     - 0 and 0
     - all
     - extracted
   * - The same over 20 mismatch seeds (``offset_mc``)
     - within 4 counts
     - at most 2
     - tt
     - model fed by offset benches of the extracted core and comparator
   * - OTA DC gain in integrator feedback (``ota_loop``)
     - at least 50 dB
     - 63.7 dB (ss_hot) to 64.7 dB (tt)
     - all
     - extracted
   * - Differential phase margin, worse phase (``ota_loop``)
     - at least 60 degrees
     - 77.0 (ff_cold) to 86.5 (ss_hot)
     - all
     - extracted
   * - Common-mode phase margin, CMFB capacitors held (``ota_loop``)
     - at least 60 degrees
     - 86.4 to 87.2
     - all
     - extracted
   * - Integrator settling to 0.1% (``settle``)
     - at most 200 ns
     - 126.0 ns
     - ss_hot
     - extracted
   * - Start-up after a 5 us supply ramp (``startup``)
     - at most 20 us
     - 7.8 us
     - all
     - extracted
   * - Analog supply power (``power``)
     - at most 0.55 mW
     - 0.087 mW
     - tt
     - extracted
   * - Third harmonic at -40 dBc, M = 256 (``hd3``)
     - within 10%
     - -0.73%
     - all
     - model
   * - Third harmonic at -50 dBc, M = 512 (``hd3``, stretch)
     - within 10%
     - 1.44%, -1.86% at ss_hot
     - all
     - model
   * - Model minus transistors, I11 and I21 of the 30 degree tone (``tone``)
     - within 3 counts
     - 0 and 0 (corrected for residues, at most 0.14 count)
     - all
     - model and extracted
   * - The same at 225 degrees (``agree_225``)
     - within 3 counts
     - 0 and 0 (corrected, at most 0.099 count)
     - tt, ff_cold
     - model and extracted
   * - Integrator step per bit against Cdac Vref / Cf (``dac_step``)
     - within 0.1%
     - unmet, -0.48% (ss_hot) to -0.68% (ff_cold)
     - all
     - extracted
   * - Comparator hysteresis (``comparator``)
     - within 0.5 mV
     - 0
     - all
     - extracted
   * - Sequencer bench against the model's signatures (``sequencer``)
     - 0 failures
     - 0 of 2284 checks, every mode, overload flag and tone code included
     - none
     - RTL in Icarus
   * - Unknown outputs after reset (``sequencer_reset``)
     - 0
     - 0
     - none
     - RTL in Icarus
   * - Routing, antenna and DRC violations of the stock flow (``sequencer_flow``)
     - 0
     - 0
     - none
     - OpenROAD, sky130hd
   * - Setup and hold slack with a 5% derate, slow view (``sequencer_flow``)
     - at least 0 ns
     - 519.6 ns and 0.375 ns (the setup path is loopback to tone_enable, which passes no register)
     - none
     - OpenROAD, sky130hd
   * - Setup and hold slack with a 5% derate, fast view (``sequencer_flow``)
     - at least 0 ns
     - 520.4 ns and 0.113 ns
     - none
     - OpenROAD, sky130hd

The step per bit misses its limit at every corner after three recorded attempts. About half a
point of it comes from the strap capacitance of the drawn Cf, which sets the integrator's swing
alone, since the signatures follow Cs/Cdac (design notes, Integrator step per bit and Parasitics
of the drawn core). The flow's slow and fast views are the kit's ss 100 C 1.60 V and ff -40 C
1.95 V Liberty, because the kit has none at 125 C or 1.98 V.

Results of the dual configuration, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 12 12

   * - Row (bench)
     - Limit
     - Result
     - Corners
     - Source
   * - Fundamental, 0.5 Vref at 30 degrees, M = 2, parallel mode (``dual_tone``, at tt the
       first window of ``dual_crosscheck``)
     - within 5%
     - -1.10% (tt, ff_cold), 0.30% (ss_hot, ss_cold)
     - all
     - extracted
   * - The same, each modulator's boundary residues removed
     - within 0.9%
     - -0.013% to 0.063%
     - all
     - extracted
   * - Cross-check difference of I11 and of I21 between the modulators (``dual_crosscheck``)
     - within 10 counts
     - 0 and 0 (corrected for residues, at most 0.002 count)
     - tt
     - extracted
   * - I11 and I21 with zero input, parallel mode (``dual_zero``)
     - within 4 counts
     - 0 and 0, each modulator's share of ones 49.98%
     - ff_cold
     - extracted
   * - Analog supply power (``dual_power``)
     - at most 0.55 mW, goal 0.2 mW
     - 0.145 mW
     - tt
     - extracted
   * - Gain of Q over I, less one, 20 mismatch seeds (``dual_gain``)
     - within 1%
     - -0.154% to 0.194%
     - tt
     - extracted
   * - Cross-check mean against a modulator of the mean gain, the same seeds (``dual_gain``)
     - within 0.1%
     - -0.014% to 0.012%
     - tt
     - model with the extracted gains
   * - Tone 0.1% off the 144th of the clock, M = 64, parallel mode (``hd3``)
     - within 5%
     - -0.82% to -0.81% (time-shared, printed: -20.5%)
     - all
     - model
   * - Clock generator gap and CHOP delay with both modulators on CLK (``clockgen_dual``)
     - 2 ns to 25 ns, at least 1 ns
     - 4.34 ns to 12.27 ns, 4.97 ns to 13.62 ns
     - all
     - extracted
   * - Settling to 0.1% with modulator Q on the bias lines (``settle_dual``)
     - at most 200 ns
     - 71.7 ns (ff_cold) to 126.0 ns (ss_hot)
     - all
     - extracted
   * - OTA gain and margins with a second core on the bias network (``ota_loop_dual``)
     - 50 dB, 60 degrees, 60 degrees
     - 63.7 dB, 77.0 degrees, 86.8 degrees at worst
     - all
     - extracted

Model parameters at each corner, from the block benches of the same run (``hd3``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded OTA gain
     - Feedback factor in phi2
     - Leak a sample
     - Time constant
     - Slew rate
     - Noise a sample (DAC steps, estimate)
   * - tt
     - 1723
     - 0.477
     - 6.4e-4
     - 9.7 ns
     - 22.6 V/us
     - 1.76e-3
   * - ss_hot
     - 1537
     - 0.484
     - 6.9e-4
     - 13.1 ns
     - 20.4 V/us
     - 1.98e-3
   * - ss_cold
     - 1701
     - 0.487
     - 6.2e-4
     - 12.3 ns
     - 21.5 V/us
     - 1.48e-3
   * - ff_cold
     - 1548
     - 0.468
     - 7.3e-4
     - 7.2 ns
     - 26.0 V/us
     - 1.58e-3

The noise is an estimate. ngspice has no periodic noise analysis, so the phi2 part is the
``.noise`` of the core held in phi2 and the phi1 sample is computed as kT/C of the sampling and
DAC capacitors.

Curves
------

The recovered fundamental at M = 2 against the tone's phase and amplitude, from the model at the
tt parameters above (``model/plots.py``, ``make plots``). The error is the quantization of the
signatures, which grows as the tone gets smaller.

.. image:: plots/fundamental_error.png

The worst third-harmonic error over five tone phases against M, from the model at the same
parameters, each point with a fresh noise draw of the same seed. The -40 dBc harmonic is within
10% from M = 32 on (2.8%) and the -50 dBc one from M = 64 on (9.1% there, 4.6% at M = 128).

.. image:: plots/third_harmonic_error.png

The differential loop gain of the core held in each phase, tt, core extracted (``ota_loop`` of
the same run).

.. image:: plots/loop_gain.png

Each block of the modulator is drawn by its own gdstk script in ``layout/`` and signed off on
its own layout (DRC, LVS and capacitance extraction). The pictures are made by
``layout/plot.py`` from the scripts' GDS.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size (um)
     - Area (um\ :sup:`2`)
   * - Integrator core
     - ``layout/sieve_core.py``
     - 324.6 x 86.1
     - 27,937
   * - Comparator
     - ``layout/sieve_comparator.py``
     - 91.3 x 19.4
     - 1,768
   * - Clock generator
     - ``layout/sieve_clockgen.py``
     - 79.2 x 69.6
     - 5,512
   * - Bias network
     - ``layout/sieve_bias.py``
     - 87.0 x 29.0
     - 2,520

The integrator core.

.. image:: plots/sieve_core_layout.png

The comparator. The input pair sits on the axis as two diffusions of one INP and one INN finger
each around a shared tail column, with dummies at both ends, and the regenerative pairs, the
isolation inverters, the latch and the buffers are mirrored about the same axis, so that latp
and latn carry the same wiring and the same gates.

.. image:: plots/sieve_comparator_layout.png

The clock generator. The phase 1 path (bottom row) and the phase 2 path (top row) are drawn by
one function in the same orientation, each with its four MIM delay units, and the shared logic
sits in the middle row.

.. image:: plots/sieve_clockgen_layout.png

The bias network. The 8/2 PMOS mirror units stand in one array in a common-centroid order
about XM7, and the NMOS mirrors in another with the input device XM1 between the two devices it
feeds. Each array has a dummy at either end, and the cascodes sit beside the arrays.

.. image:: plots/sieve_bias_layout.png

Design choices
--------------

Every device is a 1.8 V device. The supply of the sensor interface is 1.62 V to 1.98 V, and the
signals of the modulator fit in it: the integrator swings at most 0.25 V a side around 0.85 V,
and the references sit 0.4 V either side of VCM. The 1.8 V devices offer low-threshold
transistors, which keep the switches near VCM conducting at 1.62 V and -40 C and give the input
pair its headroom, and their thinner oxide gives more gm and smaller switches for the same
current. Thick-oxide devices would need a supply the block does not have and would be slower
and larger for no gain in range.

One modulator is shared in time by the in-phase and quadrature windows. The test tone is
stationary while the self-test runs, so measuring the two signatures one after the other costs
only time (0.5 ms a harmonic at M = 2). Two modulators would double the area and power of the
analog part, and any gain mismatch between them would enter the amplitude and phase directly,
while a single modulator gives both signatures the same gain and offset, which the arithmetic
and the half-window flip then cancel.

The dual configuration is for a chip whose test tone comes from outside it, or that must finish
its self-test in half the time. Its parallel mode reads both signatures from the same tone
periods, so a tone off the 144th of the clock keeps its amplitude, and its cross-check mode lets
the analyzer check its own two modulators against each other. It costs a second modulator's
area and about 0.06 mW at tt, and in parallel mode the gain mismatch of the two capacitor arrays
enters the amplitude. A chip that makes its own tone from the analyzer's clock takes the single
configuration.

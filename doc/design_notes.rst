Design notes
============

Each design failure met while the first transistor-level cut was built, with its cause and fix.
Figures name the deck and corner that made them, and all come from schematic simulation.

Comparator hysteresis
---------------------

The first StrongARM drove the NAND SR latch directly. The two NAND inputs load the StrongARM
outputs differently in each latch state, which gave 2.6 mV of hysteresis at tt
(``benches/comparator_block.sp``), so every 1 mV decision repeated the one before. Each
StrongARM output now drives the latch through two inverters, and the hysteresis is below the
0.5 mV step of the deck's ramp at every corner.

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
deck then read no CHOP at all and signatures of zero, while the modulator ran. The wrapper now
has a 22-bit output, in which both signatures share one bus (I until the sequencer is done, Q
after), and the deck reads I in the middle of the quadrature window and Q at the end.

Integrator step per bit
-----------------------

The step that one bit puts on the integrator is short of Cdac Vref / Cf by 0.09% (ss_cold) to
0.26% (ff_cold) in the ``dac_step`` deck, against the 0.1% that the plan's review asks for. The
loaded OTA gain of 64.3 to 65.3 dB leaves about (1/A)(1 + (Cs + Cdac + Cp)/Cf), 0.15% to 0.2%,
of each charge packet on the summing node. Finite gain scales the input and the DAC packets
alike, so the tone's gain error with the quantizer residues removed stays within 0.06% at every
corner (``tone`` deck, row fundamental_gain), and the row fundamental is met.

The first version of the deck averaged five alternating steps. Any constant charge that a cycle
adds then stays in the mean as a fifth of itself, so the figure moved with it. The deck now
averages four steps, two each way, and its measurement is tested on synthetic steps with a
constant drift (``tests/test_deck_measures.py``).

Attempt 1 made the low-Vt PMOS cascodes twice as long (16/2 um). The gain rose only to 66.5 dB
at ff_cold and 68.2 dB at tt, the step error to -0.155% and -0.067%, and the phi1 margin fell to
50.7 degrees at ff_cold, because the larger cascode lowers the folding-node pole. The change was
taken back. The row stays open in ``signoff/pending``.

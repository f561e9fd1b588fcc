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

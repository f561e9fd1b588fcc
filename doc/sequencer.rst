Sequencer
=========

``rtl/sieve_sequencer.sv`` sets the chopper polarity of every sample and counts the modulator's
bits into signatures. It is clocked on the falling edge of CLK and has one asynchronous reset. A
modulo-144 sample counter runs from reset and is never restarted by start. Every window begins at
its count 0 and lasts M tone periods, so the tone keeps its phase from one window to the next and
from one measurement to the next.

Measurements
------------

A start while idle samples the settings and holds them until the measurement ends. If the start
is seen on count 0, the first sample is launched on that clock. Otherwise the sequencer waits for
the next count 0 with busy asserted.

In single mode (sweep low) the sequencer measures the harmonic k in an in-phase window followed
by a quadrature window. In a sweep (sweep high) it measures k = 0, 1, 2, 3 and 4 in turn, each
with its two windows, ten windows back to back. The harmonic input is not used in a sweep. For
k = 0 the square wave is constant, so its two windows both measure the DC level, and I20 is a
second reading of it over the next M periods. This keeps the sweep an exact repetition of the
single measurement at the cost of one window in ten.

busy is asserted for the whole measurement. done is asserted once, on the clock that counts the
last bit of the last window, and stays asserted until the next accepted or refused start.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Bits
     - Function
   * - clk
     - in
     - 1
     - sample clock, 1.152 MHz, every register on its falling edge
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - starts a measurement when sampled high while idle
   * - sweep
     - in
     - 1
     - 1 measures k = 0 to 4, 0 measures the harmonic input alone
   * - harmonic
     - in
     - 3
     - k in single mode, 0 to 4
   * - periods
     - in
     - 10
     - M, even, 2 to 512
   * - address
     - in
     - 4
     - selects the stored signature on readout
   * - d
     - in
     - 1
     - modulator bit
   * - chop
     - out
     - 1
     - polarity of the next sample, high while idle
   * - busy
     - out
     - 1
     - a measurement is in progress
   * - done
     - out
     - 1
     - the last measurement has finished
   * - error
     - out
     - 1
     - the last start was refused
   * - signature_i
     - out
     - 18
     - signed, the last in-phase window
   * - signature_q
     - out
     - 18
     - signed, the last quadrature window
   * - readout
     - out
     - 18
     - signed, the stored signature at address, one clock after address

Stored signatures
-----------------

Each window's signature is written when its last bit is counted, in single mode as well as in a
sweep. An entry keeps its value until its window is measured again or the sequencer is reset.
The readout is registered, so it follows the address on the next falling edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Address
     - Signature
     - Address
     - Signature
     - k
   * - 0
     - I10
     - 1
     - I20
     - 0
   * - 2
     - I11
     - 3
     - I21
     - 1
   * - 4
     - I12
     - 5
     - I22
     - 2
   * - 6
     - I13
     - 7
     - I23
     - 3
   * - 8
     - I14
     - 9
     - I24
     - 4

Addresses 10 to 15 read 0. A window of M = 512 reaches at most 73,728 counts, within 18 signed
bits.

Timing
------

The polarity of sample n is launched on a falling edge, and its bit is counted two falling edges
later. The sample is taken in the next phi1 and integrated in the phi2 after it, and the
comparator decides on the rising edge that follows. The bench and the model use the same
latency. signature_i changes on the clock that counts the last bit of
an in-phase window. signature_q changes on the clock that counts the last bit of a quadrature
window, so at the end of a measurement it changes together with done. The d_cosim wrapper relies
on this, because it shows signature_i until done and signature_q after.

With start seen on count 0, done is asserted 2MN + 1 clocks after the start clock in single mode
and 10MN + 1 clocks after it in a sweep (N = 144). A start off count 0 adds the wait for count 0.

Refused settings and resets
---------------------------

A start while idle with k above 4 in single mode, or with M odd, zero or above 512, asserts
error, leaves busy low and changes no signature. The next accepted start clears error. A start
while busy, including the wait for count 0, is ignored.

Reset clears every register: chop goes high, busy, done and error low, and both signatures,
the ten stored entries and the readout to 0.

Co-simulation wrapper
---------------------

``rtl/sieve_cosim.sv`` holds sweep and address low, so the transistor decks run single mode with
k and M from the plusargs ``+harmonic`` and ``+periods``. Its ports and its output vector are
those of the single-window sequencer that it replaced.

Verification
------------

``make -C rtl bench`` (row sequencer_bench) runs the sequencer in Icarus around an ideal
first-order modulator written in the testbench. ``model/sequencer_table.py`` first computes the
signatures of each case in ``tests/cases/sequencer_cases.toml`` with the modulator of
``model/modulator.py`` and writes them to ``build/rtl/sequencer_table.txt``, with every tone
parameter as the bits of its double. The testbench zeroes its integrator when the first window
of a case begins, takes the same doubles and repeats the model's arithmetic in the same order,
so every signature must match exactly. The cases cover every k, M of 2, 4, 16 and 512, tone
phases from -135 to 300 degrees, DC levels, the modulator's own offset, starts off count 0, and
starts while busy in a window and while waiting for count 0. The bench also checks when done
comes, that it rises once and that busy stays high throughout, that single mode leaves the other
entries alone, that addresses 10 to 15 read 0, and that eight bad settings are refused without
counting. An unreadable table row, a missing end line or a missing table counts as a failure.

``make -C rtl reset`` (row sequencer_reset) applies reset at power-up, while idle, while waiting
for count 0, in a quadrature window, in a sweep, after the last sample of a sweep, on a clock
edge and at 30 random moments. It counts every output that is x or z during reset and at each of
the 16 readout addresses afterwards. The planted fault ``tests/faults/signature_not_reset.patch``
removes the reset of the stored entries.

``verilator --lint-only -Wall rtl/sieve_sequencer.sv`` reports nothing. On the wrapper it reports
three unused signals, which are intended: the upper bits of the two 32-bit plusarg integers, and
the readout, which single mode does not use.

Yosys reads the sequencer with both of its front ends, and ``synth -top sieve_sequencer`` gives
1108 generic cells from ``read_verilog -sv`` and 1096 from ``read_slang``, 326 of them
flip-flops. The stored entries are written through one comparison per entry. An indexed write
into the packed array gave 1819 cells from ``read_verilog -sv``.

Single mode was compared clock by clock with the single-window sequencer it replaced, in a
throwaway Icarus testbench outside the repository: random bits, random settings including refused
ones, starts while busy and resets, over 3.7 million clocks and 893 finished measurements, with no
output differing.

On transistors, ``signoff sim signoff/iron_sieve.toml zero --corner tt`` was run once with this
sequencer behind the wrapper, with the extracted core and the other blocks as schematics. It read
I11 = 0, I21 = 0, 49.996% ones of D and finished = 1, as the single-window sequencer did. The
``tone`` and ``tone_225`` decks were not run again.

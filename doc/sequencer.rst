Sequencer
=========

``rtl/sieve_sequencer.sv`` sets the chopper polarity of every sample and counts the modulators'
bits into signatures. One netlist serves the single configuration, with modulator I alone, and
the dual configuration, with modulators I and Q on one clock. It is clocked on the falling edge
of CLK and has one asynchronous reset. A modulo-144 sample counter runs from reset and is never
restarted by start. Every window begins at its count 0 and lasts M tone periods, so the tone
keeps its phase from one window to the next and from one measurement to the next.

Measurements
------------

A start while idle samples the settings and holds them until the measurement ends. If the start
is seen on count 0, the first sample is launched on that clock. Otherwise the sequencer waits for
the next count 0 with busy asserted.

The mode input selects the windows of each harmonic k.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - mode
     - Name
     - Windows
     - Waves
   * - 0
     - time-shared
     - 2
     - modulator I on the in-phase wave, then modulator I on the quadrature wave
   * - 1
     - parallel
     - 1
     - modulator I on the in-phase wave and modulator Q on the quadrature wave
   * - 2
     - cross-check
     - 2
     - as parallel, then modulator I on the quadrature wave and modulator Q on the in-phase wave

The single configuration uses mode 0 only. chop_q is held high while idle and throughout
time-shared mode, and modulator Q's bit is not counted in that mode.

With sweep low the sequencer measures the harmonic k alone. With sweep high it measures k = 0,
1, 2, 3 and 4 in turn, each with the windows of its mode, back to back. The harmonic input is not
used in a sweep. For k = 0 both waves are constant, so every window of k = 0 measures the DC
level. In time-shared mode I20 is therefore a second reading of it over the next M periods, which
keeps the sweep an exact repetition of the single measurement at the cost of one window in ten.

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
   * - mode
     - in
     - 2
     - 0 time-shared, 1 parallel, 2 cross-check
   * - sweep
     - in
     - 1
     - 1 measures k = 0 to 4, 0 measures the harmonic input alone
   * - harmonic
     - in
     - 3
     - k with sweep low, 0 to 4
   * - periods
     - in
     - 10
     - M, even, 2 to 512
   * - address
     - in
     - 5
     - selects the stored word on readout
   * - d
     - in
     - 1
     - bit of modulator I
   * - d_q
     - in
     - 1
     - bit of modulator Q
   * - loopback
     - in
     - 1
     - turns the tone generator on, a setting like mode
   * - chop
     - out
     - 1
     - polarity of modulator I's next sample, high while idle
   * - chop_q
     - out
     - 1
     - polarity of modulator Q's next sample, high while idle and in time-shared mode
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
   * - readout
     - out
     - 18
     - signed, the stored word at address, one clock after address
   * - overload
     - out
     - 1
     - overload flag of the stored word at address, on the same edge as readout
   * - tone_enable
     - out
     - 1
     - ENT of the tone generator, equal to loopback at all times
   * - tone_code
     - out
     - 7
     - sign and level of the tone's sample launched on this edge, 0 with loopback low

The first version's signature_i and signature_q outputs were removed. Every signature is read
through the address, and no test or flow step used them.

Stored words
------------

Each counter's signature is written when the last bit of its window is counted. The words form
two banks of ten. The first holds what time-shared mode measures on modulator I and what the
first window of the other modes measures on both modulators. The second holds the swapped
window of cross-check mode.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Address
     - Signature
     - Time-shared
     - Parallel and cross-check
   * - 2k
     - I1k
     - modulator I, first window
     - modulator I, first window
   * - 2k + 1
     - I2k
     - modulator I, second window
     - modulator Q, first window
   * - 16 + 2k
     - I1k
     - not written
     - modulator Q, swapped window (cross-check only)
   * - 17 + 2k
     - I2k
     - not written
     - modulator I, swapped window (cross-check only)

A word that no window has written since the last accepted start reads -131072 (18'sh20000). No
window can produce it, because a window of M = 512 reaches at most 73,728 counts. Reset sets
every word to -131072, and so does every accepted start, so a word left from an earlier
measurement is never read as a result of the current one. Addresses 10 to 15 and 26 to 31 always
read -131072. A refused start changes no word.

The readout is registered. On each falling edge it takes the word at the address applied before
that edge, as the edge leaves it, so a word written on an edge is read on that same edge. This
matters in parallel mode, where both words of the window are written on the edge that raises done.

Overload flag
-------------

Past the input range the integrator clips, and the signature of the window is wrong with nothing
else to show it. The sequencer therefore keeps an overload flag for each window and each
modulator, computed from the bits alone, and stores it with the signature of that window.

For sample n of a window, d(n) is the modulator's bit and p(n) = s_k(n) h(n) is the chop value
launched for that sample, where s_k(n) is the window's square wave and h(n) is +1 in the first
half of the window and -1 in the second. The run length run(n) is 1 at n = 0 and wherever d(n) differs from
d(n - 1), and run(n - 1) + 1 otherwise. An edge is a sample e > 0 with p(e) different from
p(e - 1). For the latest edge e at or before n, after(n) = n - e + 1, and after(n) is 0 while the
window has had no edge yet. The window is flagged if, at any sample n of it, either

* run(n) >= RUN_LIMIT, or
* run(n) >= EDGE_RUN, after(n) >= EDGE_CARRY and run(n) > after(n).

The first clause catches a bit held at one value. The second catches a modulator whose bit
follows the chopping polarity some samples late, as it does when the integrator is held at a
rail, even at k = 4, where the polarity changes every 18 samples for most of the window and
leaves no room for a long run. Every window starts the rule again from n = 0, so neither a run nor an edge carries over
from the window before.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Threshold
     - Value
     - Use
   * - RUN_LIMIT
     - 30
     - run length that flags the window on its own
   * - EDGE_RUN
     - 6
     - shortest run that can flag the window after an edge
   * - EDGE_CARRY
     - 1
     - least after(n) at which such a run flags the window

The thresholds are localparams of the sequencer, and the testbench takes them from it. Both
lengths are held at RUN_LIMIT once they reach it, which changes no flag, because a run that long
has already set it.

The flag of modulator I is written with its signature on the edge that counts the last bit of
the window, into the flag of the same address, and the flag of modulator Q likewise. The
overload output shows the flag at address on the same edge as readout shows the word, so the
two are read together. Reset and every accepted start clear every flag, and a refused start
changes none. A flag that no window has written reads 0, and so do the unused addresses.

Tone code
---------

The tone generator beside the analyzer takes its enable and its code from the sequencer.
tone_enable is loopback itself, with no register in between, so the generator is on whenever the
setting is, in reset too, and has settled before the first window begins. Any mode can run with
loopback high.

tone_code is {sign, level}, the level of the tone's sample launched on each falling edge. It is
formed from the free-running count p before that edge, the same count whose 0 begins every
window, as the sample index n below. sign is 1 for n < 0 and level is |n|, 0 to 36.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Count p
     - n
   * - 0 to 36
     - p
   * - 36 to 108
     - 72 - p
   * - 108 to 143
     - p - 144

The generator puts sin(2.5 n degrees) of its amplitude between its outputs for the code of n.
Sample n of a window is launched at count n mod 144, so every window sees whole periods of
the tone from phase 0 at its first sample. The code changes on the same edge as chop, and like
chop it passes a latch in the generator that is transparent in phi2 only, so it holds while the
sample is taken. Reset and loopback low hold the code at 0, the generator's midpoint.

Timing
------

The polarity of sample n is launched on a falling edge, and its bit is counted two falling edges
later. The sample is taken in the next phi1 and integrated in the phi2 after it, and the
comparator decides on the rising edge that follows. Both counters have this latency, and the
bench and the model use it too.

With start seen on count 0, done is asserted W M N + 1 clocks after the start clock, where N =
144 and W is the number of windows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Mode
     - W, sweep low
     - W, sweep high
   * - time-shared
     - 2
     - 10
   * - parallel
     - 1
     - 5
   * - cross-check
     - 2
     - 10

A start off count 0 adds the wait for count 0.

Refused settings and resets
---------------------------

A start while idle with mode 3, with k above 4 and sweep low, or with M odd, zero or above 512,
asserts error, leaves busy low and changes no word. The next accepted start clears error. A start
while busy, including the wait for count 0, is ignored.

Reset sets chop and chop_q high, busy, done, error and overload low, every stored word and the
readout to -131072, every overload flag to 0 and tone_code to 0. tone_enable follows loopback
through reset.

Co-simulation wrapper
---------------------

``rtl/sieve_cosim.sv`` puts the sequencer behind one input vector and two output vectors,
because the Icarus bridge of d_cosim (``ivlng``) drops the bits of a port wider than 32. The
bridge takes the ports in their declared order, and d_cosim lists nodes port after port and most
significant bit first, so a deck lists the 8 nodes of tone_bits after the 26 of out_bits.
Verilator's vlnggen can reorder ports, so the wrapper is meant for the Icarus bridge alone, which
every deck uses. Sweep is held low.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Port
     - Bits
     - Contents, most significant first
   * - in_bits
     - 5
     - clk, rst_n, start, d, d_q
   * - out_bits
     - 26
     - chop, chop_q, busy, done, error, word[1:0], overload, readout[17:0]
   * - tone_bits
     - 8
     - tone_enable, tone_code[6:0]

The plusargs ``+mode=N``, ``+harmonic=K``, ``+periods=M`` and ``+loopback=L`` are all required.
The wrapper stops with ``$fatal`` when one is missing or does not fit its port (mode above 3, k
above 7, M above 1023, loopback above 1 or any of them negative), because a wrapped value could
be a setting the sequencer accepts. The enable follows ``+loopback`` from time zero, without
waiting for reset. The analyzer's decks give ``+loopback=0`` unless they run the generator.
Settings that fit but are refused (mode 3, k = 5, M odd) reach the sequencer and assert error.

The wrapper drives the address from a word index w through the words 2k, 2k + 1, 16 + 2k and
17 + 2k (w = 0 to 3). w is 0 until done. From the falling edge E on which done rises, w steps by
one on every falling edge and wraps after 3. The output word is the index of the word that
readout shows, so it lags w by one edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - word
     - Word
     - On readout
   * - 0
     - 2k, I1k
     - from edge E to E + 1, and every fourth edge after
   * - 1
     - 2k + 1, I2k
     - from edge E + 1 to E + 2, and every fourth edge after
   * - 2
     - 16 + 2k, I1k
     - from edge E + 2 to E + 3, and every fourth edge after
   * - 3
     - 17 + 2k, I2k
     - from edge E + 3 to E + 4, and every fourth edge after

Before E, word is 0 and readout shows word 0 as it stands, which is -131072 until the window
that writes it has ended. After done, a deck can therefore read each word whenever word equals
its index. Words 2 and 3 read -131072 in time-shared and parallel mode. The overload bit is the
flag of the word on readout and changes on the same edges.

Verification
------------

``make -C rtl bench`` (row sequencer_bench) runs the sequencer in Icarus around two ideal
first-order modulators written in the testbench. ``model/sequencer_table.py`` first computes the
signatures of each case in ``tests/cases/sequencer_cases.toml`` with the modulator of
``model/modulator.py`` and writes them to ``build/rtl/sequencer_table.txt``, with every tone and
modulator parameter as the bits of its double. Modulator Q has a gain of 1.5 x 1.004 against
modulator I's 1.5, and each case can give the two modulators different offsets, so a signature
taken from the wrong modulator or the wrong wave differs from the model's. The testbench zeroes
both integrators when the first window of a case begins, takes the same doubles and repeats the
model's arithmetic in the same order, so every signature must match exactly.

The cases cover the three modes with single harmonics and sweeps, every k, M of 2, 4, 16 and 512,
tone phases from -135 to 300 degrees, DC levels, the modulators' offsets, starts off count 0,
and starts while busy in a window, in the swapped window and while waiting for count 0. The
dual cases follow the sweeps, so every word that a case does not write was written before. For
each case the bench reads all 32 addresses in the first 32 clocks after the start, which must
all read -131072, and again after done, where every written word must equal the model's and
every other word must read -131072. It also checks when done comes, that it rises once and that
busy stays high throughout, that chop_q stays high in time-shared mode, and that fifteen bad
settings, three of them mode 3, are refused without counting. An unreadable table row, a missing
end line or a missing table counts as a failure.

The overload flag is checked against a reference of its rule in the testbench, which takes
RUN_LIMIT, EDGE_RUN and EDGE_CARRY from the sequencer by hierarchical reference and builds its
patterns from them. The testbench records the bit that the sequencer takes and the chop value
that it launches for every sample. For every written word it computes the flag and the signature
over those bits, and it checks that the chop values equal s_k(n) h(n) of its own square waves,
so the reference works on the polarity that the sequencer launched. This is done for the cases
of the table and for these:

* the ideal modulators on a 0.9 Vref tone, past the range with a gain of 1.5 and inside it with
  a gain of 0.75, the two modulators on either side in parallel and cross-check mode, and on
  0.5 and 0.55 Vref with a gain of 1.5 in time-shared mode and a sweep, where the reference alone
  gives the expected flag;
* bits that follow the polarity EDGE_CARRY + 1 samples late, as a modulator with a clipped
  integrator does, beside alternating bits, with the late bits in the first window and in the
  second, on either modulator, at k = 1, at k = 4 and in sweeps of every mode;
* single runs exactly at and one below each threshold, at every k of a cross-check sweep, in
  both orders over the two windows of each k;
* runs of ones that end on the last sample of a window and go on from sample 0 of the next,
  where the count must start again, one of them reaching RUN_LIMIT on the last sample.

A placed pattern must also give the reference flag that it was placed for, so a pattern that
misses its threshold fails the bench rather than passing it. Every flag must read 0 in the 32
clocks after each start, and every flag that no window wrote must read 0 after done. A refused
start must leave every flag as it was, and flags are set when the refused starts are made.

The testbench records the code launched with every sample and checks, for every window of every
case, that sample n carries the code of sin(2.5 n degrees), or 0 with loopback low. Loopback
alternates from case to case, so every mode runs with it high and with it low. On every falling
edge, reset included, tone_enable is checked against loopback and the code against the bench's
own count of edges since reset, so a code that followed a restarted count would fail. Last,
loopback is switched 40 times between edges at phases across the period while a measurement
runs. The enable must follow before the next edge, and the code must return at the phase of the
free-running count. The bench makes 2,284 checks.

``make -C rtl cosim`` runs the wrapper beside a bare sequencer on random bits in the three modes
and checks the word, readout and overload on each of the twelve edges from E, the edge on which
each word first appears, the control bits against the bare sequencer, and which words are
written. Modulator I's bit is held high for 40 clocks of the first window, so word 0 is flagged.
The four flags must not repeat every two words, or a flag shown on the wrong edge could pass.
tone_bits must equal the bare sequencer's enable and code on every edge from time zero, the
enable must equal ``+loopback`` throughout, and the code must be 0 throughout with loopback low
and other than 0 on most edges with it high. Each mode runs once with loopback high and once
with it low.

``make -C rtl reset`` (row sequencer_reset) applies reset at power-up, while idle, while waiting
for count 0, in a quadrature window, in a sweep, after the last sample of a sweep, on a clock
edge, in a parallel window, after a parallel measurement, in a swapped window, at the end of a
cross-check sweep and at 30 random moments with random modes, mode 3 among them. Loopback is high
through the fixed cases and alternates over the random ones. It counts every output that is x or
z during reset and at each of the 32 readout addresses afterwards (unknown_outputs), and
separately every output that differs from its reset value there (wrong_reset_values). For the
tone outputs that value is the enable equal to loopback and the code 0 in reset, then the code
of the count from reset on. Both bits are held high through the measurements before the resets when
idle and after a parallel measurement, and their two words must read flagged before the reset
(unset_flags), so the reset is seen to clear set flags. The planted fault
``tests/faults/signature_not_reset.patch`` removes the reset of the stored words.
``tests/faults/swapped_words_by_counter.patch`` stores the two counters of the swapped
cross-check window at each other's address, and ``tests/faults/flag_not_cleared_by_start.patch``
drops the clearing of the flags by an accepted start. Both are caught by the bench.

``verilator --lint-only -Wall`` reports nothing on the sequencer, nor on the wrapper with the
sequencer.

Time-shared mode was compared clock by clock with the sequencer before the dual modes, in a
throwaway Icarus testbench outside the repository: random bits, random settings including refused
ones, starts while busy and resets, over 3 million clocks and 537 finished measurements. chop,
busy, done and error never differed, and chop_q stayed high. readout agreed on every clock where
it showed a written word, except on the edge that writes the word, where only the new sequencer
shows it.

``python3 flow/run.py`` (row sequencer_flow) was run on this sequencer, tone code and enable
included, outside CI. It reported 0 violations (routing, antenna and DRC), and the detailed router
cleared its last errors in its fifth pass. The slack with the 5% derate is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slack
     - Slow view
     - Fast view
   * - Setup
     - 519.62 ns
     - 520.39 ns
   * - Hold
     - 0.375 ns
     - 0.113 ns

The worst setup path runs from loopback to tone_enable, which pass through no register and
therefore carry both port budgets of 20% of the period. Every setup path that starts or ends at a
register keeps at least 679.55 ns at the slow view and 689.86 ns at the fast view, as before the
tone outputs were added. Synthesis gave 3,174 cells, 551 of them flip-flops,
and the die is 277.37 um square.

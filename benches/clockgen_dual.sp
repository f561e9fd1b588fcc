clockgen dual: both modulators' clock generators on one CLK, timing of one copy each
.include $ROOT/benches/include/clockgen_bench.spice

* Modulator Q sits on the same clk as each measured copy, with its own supply so that the
* measured current stays that of the 1 ps copy. Its CHOP is the complement of CHOP and its
* bits are the opposite ones, from the same sequencer stand-in.
vsupq vddq 0 {vdd}

achopqfast [qnfast] [chopqdfast] chopout
rchopqfast chopqdfast chopqfast 1k
rdqfast dbsrc dqfast 1k
rdbqfast dsrc dbqfast 1k
xqfast vddq 0 clk chopqfast dqfast dbqfast p1qfast p1bqfast p1dqfast p1dbqfast p2qfast p2bqfast p2dqfast p2dbqfast
+ strobeqfast cpqfast cpbqfast dp2qfast dp2bqfast dbp2qfast dbp2bqfast sieve_clockgen
xloadqfast p1qfast p1bqfast p1dqfast p1dbqfast p2qfast p2bqfast p2dqfast p2dbqfast
+ strobeqfast cpqfast cpbqfast dp2qfast dp2bqfast dbp2qfast dbp2bqfast clockgen_load

achopqslow [qnslow] [chopqdslow] chopout_slow
rchopqslow chopqdslow chopqslow 1k
rdqslow dbsrc dqslow 1k
rdbqslow dsrc dbqslow 1k
xqslow vddq 0 clk chopqslow dqslow dbqslow p1qslow p1bqslow p1dqslow p1dbqslow p2qslow p2bqslow p2dqslow p2dbqslow
+ strobeqslow cpqslow cpbqslow dp2qslow dp2bqslow dbp2qslow dbp2bqslow sieve_clockgen
xloadqslow p1qslow p1bqslow p1dqslow p1dbqslow p2qslow p2bqslow p2dqslow p2dbqslow
+ strobeqslow cpqslow cpbqslow dp2qslow dp2bqslow dbp2qslow dbp2bqslow clockgen_load

.control
set num_threads=1
.include $ROOT/benches/include/run_clockgen.spice
rusage time
.endc

.end

settle dual: full-scale steps on modulator I with modulator Q switching on the same bias and clock
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/settle_stimulus.spice

* Modulator Q shares the bias lines, references, input pins and clk of modulator I. Its chopper
* is crossed and its bits are the opposite ones, so it makes the mirrored full-scale steps on the
* same edges and the bias lines take the kicks of both.
rchopq 0 chopq 1k
rdq dbforce dq 1k
rdbq dforce dbq 1k
xcoreq vdda 0 inp inn vcm vrefp vrefn vbn vcn vbp vcp vbcm
+ p1q p1bq p1dq p1dbq p2q p2bq p2dq p2dbq cpq cpbq dp2q dp2bq dbp2q dbp2bq outpq outnq spq snq spq snq cmsq cmsq sieve_core
xcomparatorq vdda 0 outpq outnq strobeq doutq dboutq sieve_comparator
cdoutq doutq 0 20f
cdboutq dboutq 0 20f
xclockgenq vdda 0 clk chopq dq dbq p1q p1bq p1dq p1dbq p2q p2bq p2dq p2dbq strobeq cpq cpbq
+ dp2q dp2bq dbp2q dbp2bq sieve_clockgen

.control
set num_threads=1
save outp outn p2 vdda outpq outnq
let tclk = 1/1.152e6

* One pass at reltol 1e-5 is enough, because the single settle bench holds the reltol guard of
* this measure.
option reltol=1e-5
tran 0.2n 7.84u 0 1n
.include $ROOT/benches/include/measure_settle.spice
echo "settle_ns = $&worst"

* the smaller step of modulator Q over the same two phi2 intervals, to show that it switches
let vdiff_q = v(outpq) - v(outnq)
let q_step_v = 1
foreach cycle 7 8
  let q_from = ($cycle + 0.5)*tclk
  let q_to = ($cycle + 1)*tclk - 2e-9
  let q_begin_$cycle = -100
  let q_end_$cycle = 100
  meas tran q_begin_$cycle find vdiff_q at=$&q_from
  meas tran q_end_$cycle find vdiff_q at=$&q_to
  let q_step = abs(q_end_$cycle - q_begin_$cycle)
  if q_step lt q_step_v
    let q_step_v = q_step
  end
end
echo "q_step_v = $&q_step_v"
rusage time
.endc
.end

settle: full-scale integrator steps, core with clock generator, settling to 0.1 percent
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/settle_stimulus.spice

.control
set num_threads=1
save outp outn p2 vdda
let tclk = 1/1.152e6

* the rising step of cycle 7 and the falling step of cycle 8, at reltol 1e-5 and at half of it
let pass = 0
while pass lt 2
  if pass eq 0
    option reltol=1e-5
  else
    option reltol=5e-6
  end
  tran 0.2n 7.84u 0 1n
.include $ROOT/benches/include/measure_settle.spice
  if pass eq 0
    set settle_coarse = "$&worst"
  else
    set settle_fine = "$&worst"
  end
  let pass = pass + 1
end
echo "settle_ns = $settle_coarse"
echo "settle_ns_half_reltol = $settle_fine"
let change = 100*abs($settle_coarse - $settle_fine)/$settle_fine
echo "settle_reltol_change_pct = $&change"
rusage time
.endc
.end

settle: full-scale integrator steps, core with clock generator, settling to 0.1 percent
.include $ROOT/benches/include/core_bench.spice

* D alternates from the first cycle, changing in mid phi1
vdforce dforce 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vdbforce dbforce 0 pulse({vdd} 0 {tclk/4} 1n 1n {tclk-1n} {2*tclk})
vchop chop_source 0 {vdd}
rchop chop_source chop 1k

* differential input of 0.6 Vref against the DAC from cycle 5 on, so the output steps between
* -0.27 V and +0.24 V. The input moves in mid phi1, while the sampling capacitors follow it and
* the summing nodes are isolated, because a step in mid phi2 couples through the chopper's
* parasitics into the summing nodes and its glitch would be read as settling.
vinp inp_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level+0.24}
+ {6.25*tclk} {vcm_level+0.24} {6.25*tclk+1n} {vcm_level-0.24} {7.25*tclk} {vcm_level-0.24}
+ {7.25*tclk+1n} {vcm_level+0.24} {8.25*tclk} {vcm_level+0.24} {8.25*tclk+1n} {vcm_level-0.24})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm_level} {5.25*tclk} {vcm_level} {5.25*tclk+1n} {vcm_level-0.24}
+ {6.25*tclk} {vcm_level-0.24} {6.25*tclk+1n} {vcm_level+0.24} {7.25*tclk} {vcm_level+0.24}
+ {7.25*tclk+1n} {vcm_level-0.24} {8.25*tclk} {vcm_level-0.24} {8.25*tclk+1n} {vcm_level+0.24})
rinn inn_source inn 1k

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
.endc
.end

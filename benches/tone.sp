tone: 0.5 Vref fundamental at 30 degrees, M = 2, in phase then quadrature
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
set num_threads=1

* KLU solves the same matrix as the default sparse solver, a fifth faster on the extracted core
option klu
save done v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17 d vdda
save xdut.outp xdut.outn vrefp vrefn
tran 10n 512u 0 20n
.include $ROOT/benches/include/read_signatures.spice
echo "finished = $&finished"
echo "i11 = $&i11"
echo "i21 = $&i21"
echo "ones_pct = $&ones_pct"

* integrator state in DAC steps (Cdac Vref / Cf) before samples 0, 144 and 288 of each window,
* read at the end of the phi2 that precedes the sample's phi1, and the bit that the comparator
* decides on it, read in the sample's phi2
let vstate = (v(xdut.outp) - v(xdut.outn))/((v(vrefp) - v(vrefn))/3)
foreach boundary 0 144 288 432 576
  let when_read = (11 + $boundary)*tclk - 2e-9
  let state_now = -100
  meas tran state_now find vstate at=$&when_read
  echo "state_$boundary = $&state_now"
  let when_bit = (11.75 + $boundary)*tclk
  let level_now = -100
  meas tran level_now find v(d) at=$&when_bit
  let bit_now = 0
  if level_now gt -50
    let bit_now = 2*(level_now gt v(vdda)[0]/2) - 1
  end
  echo "bit_$boundary = $&bit_now"
end
.endc
.end

swing: differential output limit of the integrator driven into saturation by a held bit
.include $ROOT/benches/include/core_bench.spice

* zero input, D held high for 12 cycles and then low for 22, changing in mid phi1, so that
* every phi2 adds one DAC step the same way until the OTA runs out of swing
vdforce dforce 0 pwl(0 {vdd} {12.25*tclk} {vdd} {12.25*tclk+1n} 0)
vdbforce dbforce 0 pwl(0 0 {12.25*tclk} 0 {12.25*tclk+1n} {vdd})
vchop chop_source 0 {vdd}
rchop chop_source chop 1k
vinp inp_source 0 {vcm_level}
rinp inp_source inp 1k
vinn inn_source 0 {vcm_level}
rinn inn_source inn 1k

.control
set num_threads=1
option klu
save outp outn
tran 1n 29.52u 0 10n
let tclk = 1/1.152e6
let vdiff = v(outp) - v(outn)

.include $ROOT/model/decks/measure_swing.spice
echo "swing_first_v = $&first_end"
echo "swing_first_move_v = $&first_move"
echo "swing_second_v = $&second_end"
echo "swing_second_move_v = $&second_move"
.endc
.end

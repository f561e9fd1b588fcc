power: analog supply of the analyzer with the 0.5 Vref tone, averaged over clocks 20 to 40
.param tone_amp=0.4 tone_phase=30
.include $ROOT/benches/include/analyzer_bench.spice

.control
set num_threads=1
save i(vdda) vdda
tran 10n 34.8u 0 20n
let tclk = 1/1.152e6
let from_time = 20*tclk
let to_time = 40*tclk
let isupply = 1
meas tran isupply avg i(vdda) from=$&from_time to=$&to_time
let pvdda = -isupply*v(vdda)[0]*1e3
echo "pvdda_mw = $&pvdda"
.endc
.end

* analog supply power averaged over clocks 20 to 40
let tclk = 1/1.152e6
let from_time = 20*tclk
let to_time = 40*tclk
let isupply = 1
meas tran isupply avg i(vdda) from=$&from_time to=$&to_time
let pvdda = -isupply*v(vdda)[0]*1e3
echo "pvdda_mw = $&pvdda"

* share of ones of bit_node in percent from from_time to to_time, zero unless the windows finished
let bit_high = v({$bit_node}) gt v(vdda)/2
let ones = -1
meas tran ones avg bit_high from=$&from_time to=$&to_time
let ones_pct = 100*ones*finished

* two's complement readout of the signature bus: I in the middle of the quadrature window
* (clock 440), Q at the end of the run
let tclk = 1/1.152e6
let last = length(time) - 1
let time_i = 440*tclk
let done_at_i = 1
meas tran done_at_i find v(done) at=$&time_i
let i11 = 0
let i21 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let level_i = -1
  meas tran level_i find v(v$bit) at=$&time_i
  let value_i = level_i gt 0.5
  let value_q = v(v$bit)[last] gt 0.5
  if $bit eq 17
    let weight = -weight
  end
  let i11 = i11 + weight*value_i
  let i21 = i21 + weight*value_q
  let weight = 2*weight
end
let finished = (v(done)[last] gt 0.5) and (done_at_i lt 0.5)

* share of ones of D over both windows in percent, zero unless the sequencer finished them
let d_high = v(d) gt v(vdda)/2
let from_time = 12*tclk
let to_time = 588*tclk
let ones = -1
meas tran ones avg d_high from=$&from_time to=$&to_time
let ones_pct = 100*ones*finished

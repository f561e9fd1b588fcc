* Signature words through the readout address after done. The wrapper shows its four words
* (2k, 2k+1, 16+2k, 17+2k) one a clock from done on, and each is read in mid clock while the
* word bus names it, with its overload flag. The deck sets window_end, the time at which its last
* bit is counted.
let tclk = 1/1.152e6
let done_at = -1
meas tran done_at when v(done)=0.5 rise=1
let word_0 = 0
let word_1 = 0
let word_2 = 0
let word_3 = 0
let overload_0 = 0
let overload_1 = 0
let overload_2 = 0
let overload_3 = 0
let seen_0 = 0
let seen_1 = 0
let seen_2 = 0
let seen_3 = 0
foreach clock 1 2 3 4
  let when_read = done_at + ($clock + 0.5)*tclk
  let level_w1 = -1
  meas tran level_w1 find v(word1) at=$&when_read
  let level_w0 = -1
  meas tran level_w0 find v(word0) at=$&when_read
  let level_ovl = -1
  meas tran level_ovl find v(ovl) at=$&when_read
  let index = 2*(level_w1 gt 0.5) + (level_w0 gt 0.5)
  let flag = level_ovl gt 0.5
  let value = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let level_bit = -1
    meas tran level_bit find v(v$bit) at=$&when_read
    if $bit eq 17
      let weight = -weight
    end
    let value = value + weight*(level_bit gt 0.5)
    let weight = 2*weight
  end
  if (level_w1 lt -0.5) or (level_w0 lt -0.5) or (level_ovl lt -0.5)
    let index = -1
  end
  if index eq 0
    let word_0 = value
    let overload_0 = flag
    let seen_0 = 1
  end
  if index eq 1
    let word_1 = value
    let overload_1 = flag
    let seen_1 = 1
  end
  if index eq 2
    let word_2 = value
    let overload_2 = flag
    let seen_2 = 1
  end
  if index eq 3
    let word_3 = value
    let overload_3 = flag
    let seen_3 = 1
  end
end
let words_seen = seen_0 + seen_1 + seen_2 + seen_3
let flags_set = overload_0 + overload_1 + overload_2 + overload_3
let finished = (done_at gt window_end) and (words_seen eq 4) and (flags_set eq 0)

* tap voltages against the string's middle, from nodes p1 to p36, mid and m1 to m36 and the
* string's ends top and bottom
* The two values are dropped after each level, because a node that is missing would otherwise
* print the level before it.
let middle = (v(top) + v(bottom))/2
let tap_p0 = v(mid) - middle
echo "tap_p0 = $&tap_p0"
let level = 1
while level <= 36
  let upper = v(p{$&level}) - middle
  let lower = v(m{$&level}) - middle
  echo "tap_p$&level = $&upper"
  echo "tap_m$&level = $&lower"
  unlet upper lower
  let level = level + 1
end

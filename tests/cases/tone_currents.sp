tone current measurement on known loads
.include params.spice

* 18 uA steady from the supply, and 2 uA from the reference for half of each 1 us
vtone vddt 0 1.8
rload vddt 0 100k
vrefp refp 0 1.25
rref refp 0 {rref}
iref refp 0 pulse(0 2u 0 1n 1n 499n 1u)

.control
tran 1n 10u
let from_time = 2u
let to_time = 8u
.include MEASURE
.endc
.end

comparator: resolution, decisions, kickback, offset and hysteresis of sieve_comparator
.include $ROOT/benches/include/cells.spice

.param per=868n vcm=0.85 full=0.5 small=1m
.param ramp=32.25m step=0.5m

* supply and strobe
vsupply vdda 0 {vdd}
vstrobe strobe_source 0 pulse(0 {vdd} 440n 0.5n 0.5n 420n {per})
rstrobe strobe_source strobe 100

* inputs
* The difference steps about 100 ns after the strobe falls: full scale one way,
* then 1 mV the other way, four times over. It then ramps over +-32 mV and back
* by 0.5 mV a decision, wide enough for a mismatch sample, and the two trip
* points are averaged to cancel any memory of the last decision. The steps
* sit at odd multiples of 0.25 mV to keep a decision off exactly zero.
vdiff diff 0 pwl(0 {-full}
+ {1*per+100n} {-full} {1*per+105n} {small}
+ {2*per+100n} {small} {2*per+105n} {full}
+ {3*per+100n} {full} {3*per+105n} {-small}
+ {4*per+100n} {-small} {4*per+105n} {-full}
+ {5*per+100n} {-full} {5*per+105n} {small}
+ {6*per+100n} {small} {6*per+105n} {full}
+ {7*per+100n} {full} {7*per+105n} {-small}
+ {8*per+100n} {-small} {8*per+105n} {-ramp-step*335/868}
+ {137*per+440n} {ramp} {266*per+440n} {-ramp})
vcommon common 0 {vcm}
esourcep sourcep common diff 0 0.5
esourcen sourcen common diff 0 -0.5

* integrator output stand-in
rsourcep sourcep inp 3k
rsourcen sourcen inn 3k
cloadp inp 0 1p
cloadn inn 0 1p

xdut vdda 0 inp inn strobe d db sieve_comparator

* clock generator gates and bridge
cloadd d 0 20f
cloaddb db 0 20f

* Use gear with a tight reltol: trapezoidal ringing on the latch nodes is a few
* millivolts, enough to flip a 1 mV decision at random.
.options method=gear reltol=1e-4

.control
set num_threads=1
save strobe d db inp inn sourcep sourcen i(vsupply)
tran 0.2n 231.488u 0 2n

let period = 868n
meas tran strobe_high max v(strobe) from=500n to=800n
let half = strobe_high/2

* resolution after a full-scale decision the other way
meas tran resolve_up1 trig v(strobe) val=$&half rise=1 td=1.3u targ v(d) val=$&half rise=1 td=1.3u
meas tran resolve_down3 trig v(strobe) val=$&half rise=1 td=3.0u targ v(db) val=$&half rise=1 td=3.0u
meas tran resolve_up5 trig v(strobe) val=$&half rise=1 td=4.6u targ v(d) val=$&half rise=1 td=4.6u
meas tran resolve_down7 trig v(strobe) val=$&half rise=1 td=6.4u targ v(db) val=$&half rise=1 td=6.4u
let resolve_up = (resolve_up1 gt resolve_up5)*resolve_up1 + (resolve_up1 le resolve_up5)*resolve_up5
let resolve_down = (resolve_down3 gt resolve_down7)*resolve_down3 + (resolve_down3 le resolve_down7)*resolve_down7
let resolve_up_ns = 1e9*resolve_up
let resolve_down_ns = 1e9*resolve_down
let resolve_ns = (resolve_up gt resolve_down)*resolve_up_ns + (resolve_up le resolve_down)*resolve_down_ns

* decisions, read 300 ns after each strobe
meas tran d0 find v(d) at=740n
meas tran db0 find v(db) at=740n
meas tran d1 find v(d) at=1608n
meas tran db1 find v(db) at=1608n
meas tran d2 find v(d) at=2476n
meas tran db2 find v(db) at=2476n
meas tran d3 find v(d) at=3344n
meas tran db3 find v(db) at=3344n
meas tran d4 find v(d) at=4212n
meas tran db4 find v(db) at=4212n
meas tran d5 find v(d) at=5080n
meas tran db5 find v(db) at=5080n
meas tran d6 find v(d) at=5948n
meas tran db6 find v(db) at=5948n
meas tran d7 find v(d) at=6816n
meas tran db7 find v(db) at=6816n
let wrong = ((d0 gt half) or (db0 lt half)) + ((d1 lt half) or (db1 gt half))
let wrong = wrong + ((d2 lt half) or (db2 gt half)) + ((d3 gt half) or (db3 lt half))
let wrong = wrong + ((d4 gt half) or (db4 lt half)) + ((d5 lt half) or (db5 gt half))
let wrong = wrong + ((d6 lt half) or (db6 gt half)) + ((d7 gt half) or (db7 lt half))

* supply current over seven cycles
meas tran supply_average avg i(vsupply) from=868n to=6944n
let iavg_ua = -1e6*supply_average

* kickback while the source is still, from 400 ns to 960 ns of each cycle
let phase = time/period - floor(time/period)
let still = ((phase gt 0.461) or (phase lt 0.105)) and (time gt 0.4u) and (time lt 7.0u)
let kickp = (v(inp) - v(sourcep))*still
let kickn = (v(inn) - v(sourcen))*still
let kickd = (v(inp) - v(inn) - v(sourcep) + v(sourcen))*still
let kick_single = vecmax(abs(kickp))
let kick_other = vecmax(abs(kickn))
let kickback_mv = 1e3*((kick_single gt kick_other)*kick_single + (kick_single le kick_other)*kick_other)
let kickback_diff_mv = 1e3*vecmax(abs(kickd))

* trip point from the ramp, up through it and back down
meas tran flip_up when v(d)=$&half rise=1 td=7.2u
meas tran flip_down when v(d)=$&half fall=1 td=120.3u
let cycle_up = floor((flip_up - 440n)/period)
let cycle_down = floor((flip_down - 440n)/period)
let trip_up = -32.25m + 0.5m*(cycle_up - 8) - 0.25m
let trip_down = 32.25m - 0.5m*(cycle_down - 137) + 0.25m
let offset_mv = 1e3*(trip_up + trip_down)/2
let hysteresis_mv = 1e3*(trip_up - trip_down)

echo "resolve_up_ns = $&resolve_up_ns"
echo "resolve_down_ns = $&resolve_down_ns"
echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong"
echo "iavg_ua = $&iavg_ua"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
rusage time
.endc

.end

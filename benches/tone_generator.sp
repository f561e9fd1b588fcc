tone_generator: sieve_tone over one period into its load and the analyzer's sampling network
* the analyzer input comes from the generator alone, so the bench tone is not included
.include $ROOT/benches/include/analyzer_sources.spice

* generator on its own supply, so its current is read alone
vtone vddt 0 {vdd}
xgenerator vddt 0 vrefp vrefn vbn ent p2 c6 c5 c4 c3 c2 c1 c0 tonep tonen sieve_tone
xbias vdda 0 ibias vbn vcn vbp vcp vbcm sieve_bias

* load of each output, 100 kohm to VCM and 10 pF
rloadp tonep vcm 100k
cloadp tonep 0 10p
rloadn tonen vcm 100k
cloadn tonen 0 10p

* the analyzer's sampling network on the same clock, summing nodes at VCM
xchopper vdda 0 tonep tonen vcm cp cpb p1 p1b p1d p1db p2 p2b p2d p2db vcm vcm sieve_chopper
xclockgen vdda 0 clk chop d db p1 p1b p1d p1db p2 p2b p2d p2db strobe cp cpb
+ dp2 dp2b dbp2 dbp2b sieve_clockgen
cwp2 p2 0 20f

* comparator bits held, modulator Q's input low
vd d 0 0
vdb db 0 {vdd}
vdq dq 0 0

* ENT pulled low for the idle run after the main one
roff ent 0 1e12

.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sieve_cosim.vvp" "+mode=0" "+harmonic=1" "+periods=2" "+loopback=1"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tonep tonen p1 p2 i(vtone) i(vrefp)

* 26 clocks to settle, then 146 whole clocks kept
let tclk = 1/1.152e6
let from_time = 26*tclk
let to_time = 170*tclk
let keep_time = 24*tclk
tran 1n $&to_time $&keep_time 5n

.include $ROOT/benches/include/measure_tone_currents.spice

let vdiff = v(tonep) - v(tonen)
linearize vdiff p1 p2
wrdata tone_wave.txt vdiff p1 p2

* idle run, ENT held low through the sequencer's 1 kohm
alter roff resistance=1
tran 10n 17.4u 0 20n
let idle_from = 10/1.152e6
let idle_to = 20/1.152e6
let ioff = 1
let ioffref = 1
meas tran ioff avg i(vtone) from=$&idle_from to=$&idle_to
meas tran ioffref avg i(vrefp) from=$&idle_from to=$&idle_to
let i_off = -(ioff + ioffref)*1e6
echo "i_off_ua = $&i_off"
rusage time
.endc
.end

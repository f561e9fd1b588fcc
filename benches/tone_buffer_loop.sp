tone buffer loop: loop gain of sieve_tone_buffer with its pin load, heavy and light, and its supply current
.include $ROOT/benches/include/cells.spice

* One buffer with its own bias network, references and load, so no copy's probe reaches another.
* Loop gain is taken by double injection between OUT and FB.
.subckt tone_buffer_env VBUF ENT ENTB OUT FB VCM vinject=0 iinject=0
vdda VDDA 0 {vdd}
xbias VDDA 0 IBIAS VBN VCN VBP VCP VBCM sieve_bias
ibias BIASRAIL IBIAS 5u
vbiasrail BIASRAIL 0 {vdd}
rbias IBIAS 0 10meg

vcm VCMSOURCE 0 0.85
rcm VCMSOURCE VCM 50
ccm VCM 0 100p

* input held at the mid level through the impedance of a tap
vin INSOURCE 0 0.85
rin INSOURCE IN 10k

xbuffer VBUF 0 VBN ENT ENTB IN FB OUT sieve_tone_buffer

* probes
vprobe FB OUT dc 0 ac {vinject}
iprobe 0 FB dc 0 ac {iinject}

* pin load
rload OUT VCM 100k
cload OUT VCM 10p
.ends tone_buffer_env

* the analyzer's sampling capacitors on one output, through a switch pair held on
.subckt sampling_load VDDA OUT VCM
xswitchn OUT VDDA TOP 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitchp OUT 0 TOP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs1 TOP VCM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 TOP VCM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs3 TOP VCM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends sampling_load

vhigh high 0 {vdd}
vent ent 0 {vdd}
ventb entb high dc {-vdd}

* supplies of the buffers apart, so that the first one's current reads alone
vbuf_heavyv vbuf_heavyv 0 {vdd}
vbuf_heavyi vbuf_heavyi 0 {vdd}
vbuf_lightv vbuf_lightv 0 {vdd}
vbuf_lighti vbuf_lighti 0 {vdd}

* heavy load, voltage and current injection
xheavyv vbuf_heavyv ent entb out_heavyv fb_heavyv vcm_heavyv tone_buffer_env vinject=1
xsheavyv high out_heavyv vcm_heavyv sampling_load
xheavyi vbuf_heavyi ent entb out_heavyi fb_heavyi vcm_heavyi tone_buffer_env iinject=1
xsheavyi high out_heavyi vcm_heavyi sampling_load

* light load
xlightv vbuf_lightv ent entb out_lightv fb_lightv vcm_lightv tone_buffer_env vinject=1
xlighti vbuf_lighti ent entb out_lighti fb_lighti vcm_lighti tone_buffer_env iinject=1

.control
set num_threads=1
op
let idd = -i(vbuf_heavyv)*1e6
echo "idd_ua = $&idd"

.include $ROOT/benches/include/measure_buffer_loop.spice

* generator off
alter vent dc = 0
alter ventb dc = 0
op
let idd_off = -i(vbuf_heavyv)*1e6
echo "idd_off_ua = $&idd_off"
rusage time
.endc
.end

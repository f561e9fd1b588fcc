noise measurement on a resistor into a capacitor on each output
.include params.spice
.temp 27

rp outp 0 {rp}
cp outp 0 {cp}
rn outn 0 {rn}
cn outn 0 {cn}

vnoise noiseinput 0 dc 0 ac 1
rnoise noiseinput 0 1k

.control
.include MEASURE
echo "noise_vrms = $&noise_total"
.endc
.end

buffer loop measurement on ideal two-pole followers of known margin
.include params.spice

* non-inverting chain from fb to out, fed back through the probe
.subckt follower out fb c2=1p vinject=0 iinject=0
g1 0 n1 fb 0 1m
r1 n1 0 1meg
c1 n1 0 15.9155p
g2 out 0 n1 0 1m
r2 out 0 1k
c2 out 0 {c2}
cfb fb 0 2.5p
vprobe fb out dc 0 ac {vinject}
iprobe 0 fb dc 0 ac {iinject}
.ends follower

xheavyv out_heavyv fb_heavyv follower c2={heavy_c2} vinject=1
xheavyi out_heavyi fb_heavyi follower c2={heavy_c2} iinject=1
xlightv out_lightv fb_lightv follower c2={light_c2} vinject=1
xlighti out_lighti fb_lighti follower c2={light_c2} iinject=1

.control
.include MEASURE
.endc
.end

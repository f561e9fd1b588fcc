* Tone of the analyzer benches from outside the chip. The deck sets tone_amp (differential, V)
* and tone_phase (degrees at the first sample of the window).

* start is already high when reset lets go, so sample 0 of the window is launched on the
* first falling edge out of reset (edge 10) and taken when phi1 ends at edge 11
.param first_sample={11.5*tclk}
.param source_phase={tone_phase - 360*first_sample/(144*tclk)}

* tone, locked to the clock, through 1 kohm a side
vinp inp_source 0 sin({vcm_level} {tone_amp/2} {1.152e6/144} 0 0 {source_phase})
rinp inp_source inp 1k
vinn inn_source 0 sin({vcm_level} {tone_amp/2} {1.152e6/144} 0 0 {source_phase+180})
rinn inn_source inn 1k

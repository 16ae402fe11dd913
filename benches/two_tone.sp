Schimix two tones: 1.800 and 1.801 GHz at two amplitudes, IF products at 9, 10, 11 and 12 MHz
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice
.include ../circuits/coupling.spice
.include ../circuits/trim_dac.spice
.include chain_two_tone.spice
* amp is each tone's EMF, peak differential; the second run doubles it
.param amp=20m alo=0.4
.param max_step=10p
.csparam amp_high={2 * amp}

* every tone and product repeats in 1 us; the window starts after 20 ns, as conv's
.options method=gear maxord=2
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 1020n 0 {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata two_tone_low.dat ifd rfd

alterparam amp = $&amp_high
reset
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata two_tone_high.dat ifd rfd

* the deck's own runs are done, so batch mode must not run them again
quit
.endc
.end

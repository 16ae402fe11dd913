Schimix image_iq: the pair with the RF at the wanted 1.8 GHz, then at the 1.78 GHz image, with and without a skewed LO
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice
.include ../circuits/bias.spice
.include ../circuits/coupling.spice
.include ../circuits/trim_dac.spice
.include chain_iq.spice
.param amp=10m alo=0.4 frf=1.8e9 skew=0

.options method=gear maxord=2 klu
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wanted sideband
tran 5p 120n 0 10p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
wrdata image_wanted.dat ifid ifqd rfd

* image, 10 MHz below the LO
alterparam frf=1.78e9
reset
tran 5p 120n 0 10p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
wrdata image_image.dat ifid ifqd rfd

* The pair's own errors leave the image near 90 dB down, where the transient's accuracy and
* not the formula sets the reading, so the formula is checked again with the bench's Q LO one
* degree late, about 41 dB
alterparam skew=1
alterparam frf=1.8e9
reset
tran 5p 120n 0 10p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
wrdata skew_wanted.dat ifid ifqd rfd

alterparam frf=1.78e9
reset
tran 5p 120n 0 10p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
wrdata skew_image.dat ifid ifqd rfd
.endc
.end

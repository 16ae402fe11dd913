Schimix conv_iq: 1.8 GHz to 10 MHz conversion gain and quadrature of both channels
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice
.include ../circuits/bias.spice
.include ../circuits/coupling.spice
.include ../circuits/trim_dac.spice
.include chain_iq.spice
.param amp=10m alo=0.4 frf=1.8e9 skew=0
* the single channel's step, from make convergence (run C1)
.param max_step=10p

.options method=gear maxord=2 klu
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.tran 5p 120n 0 {max_step}

.control
set num_threads=1

* one window, 20 to 120 ns, for both gains and the phase between the IF tones
run
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
let ifid = v(ifip) - v(ifin)
let ifqd = v(ifqp) - v(ifqn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata conv_iq.dat ifid ifqd rfd

* the deck's own run is done, so batch mode must not run it again
quit
.endc
.end

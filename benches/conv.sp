Schimix conv: 1.8 GHz to 10 MHz conversion gain
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice
.include ../circuits/coupling.spice
.include ../circuits/trim_dac.spice
.include chain.spice
.param amp=10m alo=0.4
* largest time step, from make convergence (run C1, doc/data/convergence.csv): 10 ps moves the
* gain by at most 0.0064 dB against 5 ps at the three corners
.param max_step=10p

.options method=gear maxord=2 klu
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 120n 0 {max_step}

.control
set num_threads=1

* gain window 20 to 120 ns: one IF period, 180 RF periods
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata conv.dat ifd rfd

* the deck's own run is done, so batch mode must not run it again
quit
.endc
.end

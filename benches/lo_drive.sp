Schimix lo_drive: conversion gain at 350, 400 and 450 mV of LO
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice
.include ../circuits/coupling.spice
.include ../circuits/trim_dac.spice
.include chain.spice
.param amp=10m alo=0.4
* conv's largest time step (doc/data/convergence.csv)
.param max_step=10p

.options method=gear maxord=2 klu
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 120n 0 {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* conv's run at each LO amplitude, the same 20 to 120 ns window
alterparam alo=0.35
reset
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata lo_350.dat ifd rfd
destroy all

alterparam alo=0.4
reset
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata lo_400.dat ifd rfd
destroy all

alterparam alo=0.45
reset
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata lo_450.dat ifd rfd

quit
.endc
.end

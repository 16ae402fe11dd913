Schimix compression: one amplitude of the input 1 dB compression search
.include chain.spice
.param amp=10m alo=0.4

.options method=gear maxord=2 klu
* CASCODE_SAVES, CASCODE_P and CASCODE_N are filled in by measure.compression with the cascode
* fingers that it finds in the netlist by their nets
.save v(ifp) v(ifn) v(rfp) v(rfn) CASCODE_SAVES
* 10 ps largest step, as conv and system
.tran 5p 120n 0 10p

.control
set num_threads=1
run

* least cascode current over the IF cycle, either side
let cascode_p = CASCODE_P
let cascode_n = CASCODE_N
meas tran cascode_min_p min cascode_p from=20n to=120n
meas tran cascode_min_n min cascode_n from=20n to=120n
let cascode_min = min(cascode_min_p, cascode_min_n)
print cascode_min
echo "win_start = 20e-9"
echo "win_stop = 120e-9"

linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata if.dat ifd rfd

* the deck's own run is done, so batch mode must not run it again
quit
.endc
.end

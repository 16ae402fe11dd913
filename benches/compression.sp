Schimix compression: one amplitude of the input 1 dB compression search
.include ../circuits/mixer_core.spice
.include chain.spice
.param amp=10m alo=0.4

.options method=gear maxord=2
.save v(ifp) v(ifn) v(rfp) v(rfn) @m.xcore.xld.xmcp.msky130_fd_pr__pfet_01v8[id] @m.xcore.xld.xmcn.msky130_fd_pr__pfet_01v8[id]
.tran 5p 120n 0 5p

.control
set num_threads=1
run

* least cascode current over the IF cycle, either side
let cascode_p = @m.xcore.xld.xmcp.msky130_fd_pr__pfet_01v8[id]
let cascode_n = @m.xcore.xld.xmcn.msky130_fd_pr__pfet_01v8[id]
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

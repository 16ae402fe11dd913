Schimix conv: 1.8 GHz to 10 MHz conversion gain and saturation margins
.include ../circuits/mixer_core.spice
.include chain.spice
.param amp=10m alo=0.4

.options method=gear maxord=2
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 120n 0 5p

.control
set num_threads=1
op

* saturation margins of the stacked devices at the operating point, V
let sat_rf = abs(@m.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail_cascode = abs(@m.xcore.xgm.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail = abs(@m.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let sat_quad = abs(@m.xcore.xq.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xq.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pmos_source = abs(@m.xcore.xld.xmsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xld.xmsp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_pmos_cascode = abs(@m.xcore.xld.xmcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xld.xmcp.msky130_fd_pr__pfet_01v8[vdsat])
print sat_rf sat_tail_cascode sat_tail sat_quad sat_pmos_source sat_pmos_cascode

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

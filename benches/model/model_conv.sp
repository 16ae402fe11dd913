Schimix model: 1.8 GHz to 10 MHz conversion gain
.include model_chain.spice
.param amp=10m alo=0.4

VRFP rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9)
VRFN rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9)
RRFP rfs_p rfp 50
RRFN rfs_n rfn 50

.options method=gear maxord=2
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 120n 0 5p

.control
set num_threads=1
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata conv.dat ifd rfd
quit
.endc
.end

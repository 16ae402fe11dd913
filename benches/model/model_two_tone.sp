Schimix model: two tones at 1.800 and 1.802 GHz, IF products at 8, 10, 12 and 14 MHz
.include model_chain.spice
.param amp=5m alo=0.4

* amp is each tone's EMF, peak differential
VRFP1 rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9)
VRFP2 rfs_p2 rfs_p dc 0 sin(0 {amp/2} 1.802e9)
VRFN1 rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9)
VRFN2 rfs_n2 rfs_n dc 0 sin(0 {-amp/2} 1.802e9)
RRFP rfs_p2 rfp 50
RRFN rfs_n2 rfn 50

* every tone repeats in 500 ns; the window starts after 50 ns of settling
.options method=gear maxord=2
.save v(ifp) v(ifn) v(rfp) v(rfn)
.tran 5p 550n 0 5p

.control
set num_threads=1
run
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat ifd rfd
quit
.endc
.end

Schimix model: RF pair's third-order intermodulation at 1.8 GHz, quad held in one state
* measure.model fills in the probe core and the operating point of blocks_ac.sp, and amp, the EMF
* of each tone

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* two tones 10 MHz apart from 50 ohm through the RF coupling, as in conv
VRFP rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9)
VRFP2 rfs_p2 rfs_p dc 0 sin(0 {amp/2} 1.81e9)
VRFN rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9)
VRFN2 rfs_n2 rfs_n dc 0 sin(0 {-amp/2} 1.81e9)
RRFP rfs_p2 rfp 50
RRFN rfs_n2 rfn 50
XCRF rfp rfn gp gn vrf 0 coupling
VLP lp 0 {op_vlo + 0.3}
VLN ln 0 {op_vlo - 0.3}

* fold and IF nodes held at their operating point, so the pair's current is read in VFP and VFN
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
VFP fp 0 {op_fp}
VFN fn 0 {op_fn}
VIFP ifp 0 {op_ifp}
VIFN ifn 0 {op_ifn}
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
VPBIAS pbias 0 {op_pbias}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 220n 0 10p
let pair = i(vfn) - i(vfp)
let gate = v(gp) - v(gn)
wrdata pair_rf.dat pair gate
quit
.endc
.end

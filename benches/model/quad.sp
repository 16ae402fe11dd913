Schimix model: switching quad at the LO frequency into the folded load, IF nodes held
* measure.model fills in the probe core and the operating point of blocks_ac.sp

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* RF at 1.8 GHz and LO at 1.79 GHz from 50 ohm, as in the conversion run
VRFP rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9)
VRFN rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9)
RRFP rfs_p rfp 50
RRFN rfs_n rfn 50
VLOP los_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLON los_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOP los_p lop 50
RLON los_n lon 50
XCRF rfp rfn gp gn vrf 0 coupling
XCLO lop lon lp ln vlo 0 coupling

* The fold nodes move, so the current that the quad passes between them at its crossings counts.
* A small 30 MHz differential current into them reads the fold split while the quad switches.
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
IFOLDP 0 fp dc 0 sin(0 {fold_probe/2} 30e6)
IFOLDN 0 fn dc 0 sin(0 {-fold_probe/2} 30e6)
* IF nodes held, with a small 20 MHz differential probe for their admittance while the quad switches
VIFP ifp 0 dc {op_ifp} sin({op_ifp} {probe/2} 20e6)
VIFN ifn 0 dc {op_ifn} sin({op_ifn} {-probe/2} 20e6)
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* common-mode loop held at the chain's operating point: the IF nodes are forced here, and at the
* IF rate the loop sees no common-mode change from a differential signal
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
VPBIAS pbias 0 {op_pbias}

.options method=gear maxord=2
.save v(gp) v(gn) v(lop) v(lon) v(ifp) v(ifn) i(vifp) i(vifn)
.tran 5p 110n 0 5p

.control
set num_threads=1
run
linearize v(gp) v(gn) v(lop) v(lon) v(ifp) v(ifn) i(vifp) i(vifn)
let gate = v(gp) - v(gn)
let lo = v(lop) - v(lon)
let if_current = i(vifp) - i(vifn)
let if_voltage = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata quad.dat gate lo if_current if_voltage
quit
.endc
.end

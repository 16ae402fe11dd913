* Mixer chain of chain.spice with two RF tones, at 1.800 and 1.801 GHz
* The deck sets amp (each tone's peak differential EMF) and alo (LO peak differential EMF).

* supply and IF load
VDD vdd 0 {vdd}
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

* RF tones at 1.800 and 1.801 GHz and LO at 1.79 GHz
VRFP1 rfs_p 0 dc 0 sin(0 {amp/2} 1.8e9)
VRFP2 rfs_p2 rfs_p dc 0 sin(0 {amp/2} 1.801e9)
VRFN1 rfs_n 0 dc 0 sin(0 {-amp/2} 1.8e9)
VRFN2 rfs_n2 rfs_n dc 0 sin(0 {-amp/2} 1.801e9)
RRFP rfs_p2 rfp 50
RRFN rfs_n2 rfn 50
VLOP los_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLON los_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOP los_p lop 50
RLON los_n lon 50

* code 32 with the half-LSB cell on injects no difference
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias
XCRF rfp rfn gp gn vrf 0 coupling
XCLO lop lon lp ln vlo 0 coupling
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas mixer_core
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* common-mode loop on the IF, driving the PMOS sources' gate against the bias's sink. The decks
* include the other blocks; a configuration that lists cm_loop drops this copy.
.include ../circuits/cm_loop.spice
XLOOP vdd 0 ifp ifn pbias pcas cm_loop

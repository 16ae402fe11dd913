* Quadrature pair's chain as in its top level, fed from 50 ohm sources, both trims at mid code
* The deck sets amp (RF peak differential EMF), alo (LO peak differential EMF per channel), frf,
* and skew, degrees of Q LO lag past 90, which only the image check sets.

* supply and IF loads
VDD vdd 0 {vdd}
CLIP ifip 0 0.5p
CLIN ifin 0 0.5p
RIFI ifip ifin 10k
CLQP ifqp 0 0.5p
CLQN ifqn 0 0.5p
RIFQ ifqp ifqn 10k

* RF, and the LO at 1.79 GHz with Q lagging I by 90 degrees. Q starts a quarter period late rather
* than at -90 degrees of phase, so both sources sit at zero at the operating point and no step
* reaches the Q gates at the start.
VRFP rfs_p 0 dc 0 sin(0 {amp/2} {frf})
VRFN rfs_n 0 dc 0 sin(0 {-amp/2} {frf})
RRFP rfs_p rfp 50
RRFN rfs_n rfn 50
VLOIP loi_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLOIN loi_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOIP loi_p loip 50
RLOIN loi_n loin 50
VLOQP loq_p 0 dc 0 sin(0 {alo/2} 1.79e9 {(0.25 + skew/360)/1.79e9})
VLOQN loq_n 0 dc 0 sin(0 {-alo/2} 1.79e9 {(0.25 + skew/360)/1.79e9})
RLOQP loq_p loqp 50
RLOQN loq_n loqn 50

XBIAS vdd 0 nbias ncas pbiasi pbiasq pcas vlo vrf ndaci ndacq bias_iq
XCRF1 rfp rfn gp gn vrf 0 coupling
XCRF2 rfp rfn gp gn vrf 0 coupling
XCLOI loip loin lip lin vlo 0 coupling
XCLOQ loqp loqn lqp lqn vlo 0 coupling
XCORE vdd 0 gp gn lip lin lqp lqn ifip ifin ifqp ifqn nbias ncas pbiasi pbiasq pcas mixer_iq

* code 32 with the half-LSB cell on injects no difference
XDACI vdd 0 ifip ifin t0 t0 t0 t0 t0 t5 half ndaci trim_dac
XDACQ vdd 0 ifqp ifqn t0 t0 t0 t0 t0 t5 half ndacq trim_dac
VT0 t0 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* common-mode loops; a configuration that lists cm_loop drops this copy
.include ../circuits/cm_loop.spice
XLOOPI vdd 0 ifip ifin pbiasi pcas cm_loop
XLOOPQ vdd 0 ifqp ifqn pbiasq pcas cm_loop

* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include "../noise_kit.spice"
.include cells.spice
.subckt mixer_core VDD VSS GP GN LP LN IFP IFN NBIAS NCAS PBIAS PCAS
XGM VSS DP DN GP GN NBIAS NCAS rf_transconductor
XQ VSS DP DN LP LN FP FN lo_quad
XLD VDD VSS FP FN IFP IFN PBIAS PCAS
+ folded_load
CWDP DP VSS 15f
CWDN DN VSS 15f
CWFP FP VSS 25f ; wire load
CWFN FN VSS 25f
.ends mixer_core
.options savecurrents
VDD vdd 0 {vdd}
VT0 t0 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* pair driven directly
XBIAS vdd 0 nbias ncas pbiasi pbiasq pcas vlo vrf ndaci ndacq bias_iq
VIN gps vrf dc 0 ac 1
RGP gps gp 50 noisy=0
RGN vrf gn 50 noisy=0
VLOI lips vlo dc 0.2 pwl(0 0.2 1 0.2)
ELOI lins vlo lips vlo -1
RLIP lips lip 50 noisy=0
RLIN lins lin 50 noisy=0
VLOQ lqps vlo dc 0.2 pwl(0 0.2 1 0.2)
ELOQ lqns vlo lqps vlo -1
RLQP lqps lqp 50 noisy=0
RLQN lqns lqn 50 noisy=0
XCORE vdd 0 gp gn lip lin lqp lqn ifip ifin ifqp ifqn nbias ncas pbiasi pbiasq pcas mixer_iq
XLOOPI vdd 0 ifip ifin pbiasi pcas cm_loop
XLOOPQ vdd 0 ifqp ifqn pbiasq pcas cm_loop
XDACI vdd 0 ifip ifin t0 t0 t0 t0 t0 t5 half ndaci trim_dac
XDACQ vdd 0 ifqp ifqn t0 t0 t0 t0 t0 t5 half ndacq trim_dac
CLIP ifip 0 0.5p
CLIN ifin 0 0.5p
RIFI ifip ifin 10k
CLQP ifqp 0 0.5p
CLQN ifqn 0 0.5p
RIFQ ifqp ifqn 10k

IDIP xcore.xi.dp 0 dc 0 ac 0
IDIN xcore.xi.dn 0 dc 0 ac 0 180
IDQP xcore.xq.dp 0 dc 0 ac 0
IDQN xcore.xq.dn 0 dc 0 ac 0 180
IFOLDIP xcore.xi.fp 0 dc 0 ac 0
IFOLDIN xcore.xi.fn 0 dc 0 ac 0 180
IFOLDQP xcore.xq.fp 0 dc 0 ac 0
IFOLDQN xcore.xq.fn 0 dc 0 ac 0 180

* copy of the pair as in its top level
XBIAS2 vdd 0 nbias2 ncas2 pbiasi2 pbiasq2 pcas2 vlo2 vrf2 ndaci2 ndacq2 bias_iq
VPIN rfp 0 dc 0 ac 1
VPN rfn 0 0
XCRF1 rfp rfn gp2 gn2 vrf2 0 coupling
XCRF2 rfp rfn gp2 gn2 vrf2 0 coupling
VLOIP2 loi_p 0 dc 0 sin(0 0.2 1.79g)
VLOIN2 loi_n 0 dc 0 sin(0 -0.2 1.79g)
RLOIP2 loi_p loip 50 noisy=0
RLOIN2 loi_n loin 50 noisy=0
VLOQP2 loq_p 0 dc 0 sin(0 0.2 1.79g 0 0 -90)
VLOQN2 loq_n 0 dc 0 sin(0 -0.2 1.79g 0 0 -90)
RLOQP2 loq_p loqp 50 noisy=0
RLOQN2 loq_n loqn 50 noisy=0
XCLOI loip loin lip2 lin2 vlo2 0 coupling
XCLOQ loqp loqn lqp2 lqn2 vlo2 0 coupling
XCOPY vdd 0 gp2 gn2 lip2 lin2 lqp2 lqn2 ifip2 ifin2 ifqp2 ifqn2 nbias2 ncas2 pbiasi2 pbiasq2 pcas2 mixer_iq
XLOOPI2 vdd 0 ifip2 ifin2 pbiasi2 pcas2 cm_loop
XLOOPQ2 vdd 0 ifqp2 ifqn2 pbiasq2 pcas2 cm_loop
XDACI2 vdd 0 ifip2 ifin2 t0 t0 t0 t0 t0 t5 half ndaci2 trim_dac
XDACQ2 vdd 0 ifqp2 ifqn2 t0 t0 t0 t0 t0 t5 half ndacq2 trim_dac
CLIP2 ifip2 0 0.5p
CLIN2 ifin2 0 0.5p
RIFI2 ifip2 ifin2 10k
CLQP2 ifqp2 0 0.5p
CLQN2 ifqn2 0 0.5p
RIFQ2 ifqp2 ifqn2 10k

.control
noise v(ifip,ifin) VIN lin 1 10meg 10meg 1
write noise_held_i.raw
.endc
.end

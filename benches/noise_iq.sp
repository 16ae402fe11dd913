Schimix noise_iq: .noise of each channel of the pair, its quad held and balanced while the other's is held
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice

* measure.noise --pair classifies every contribution by the nets on its device's terminals, so no
* line here names a device inside the pair
.options savecurrents

VDD vdd 0 {vdd}
VT0 t0 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* pair driven directly: RF gates from VRF, each channel's LO gates at VLO +- 200 mV, all through
* 50 ohm sources whose noise is excluded from the figure. ELOI and ELOQ mirror VLOI and VLOQ, whose
* PWL stays flat but in the steering ramps.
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

* test currents at each quad's common sources and fold nodes, off until their own .ac
IDIP xcore.xi.dp 0 dc 0 ac 0
IDIN xcore.xi.dn 0 dc 0 ac 0 180
IDQP xcore.xq.dp 0 dc 0 ac 0
IDQN xcore.xq.dn 0 dc 0 ac 0 180
IFOLDIP xcore.xi.fp 0 dc 0 ac 0
IFOLDIN xcore.xi.fn 0 dc 0 ac 0 180
IFOLDQP xcore.xq.fp 0 dc 0 ac 0
IFOLDQN xcore.xq.fn 0 dc 0 ac 0 180

* copy of the pair as in its top level, with its own bias and DACs: RF pins through both RF
* couplings, and each LO (400 mV peak differential, Q lagging I by 90 degrees) from 50 ohm
* through its own coupling. Q starts a quarter period late, so both sources are at zero at the
* operating point. A Q source at -200 mV there leaves its gates about 160 mV off through the whole
* 6.7 ns run, which is shorter than the coupling's time constant.
XBIAS2 vdd 0 nbias2 ncas2 pbiasi2 pbiasq2 pcas2 vlo2 vrf2 ndaci2 ndacq2 bias_iq
VPIN rfp 0 dc 0 ac 1
VPN rfn 0 0
XCRF1 rfp rfn gp2 gn2 vrf2 0 coupling
XCRF2 rfp rfn gp2 gn2 vrf2 0 coupling
VLOIP2 loi_p 0 dc 0 sin(0 0.2 1.79g)
VLOIN2 loi_n 0 dc 0 sin(0 -0.2 1.79g)
RLOIP2 loi_p loip 50 noisy=0
RLOIN2 loi_n loin 50 noisy=0
VLOQP2 loq_p 0 dc 0 sin(0 0.2 1.79g 139.6648p)
VLOQN2 loq_n 0 dc 0 sin(0 -0.2 1.79g 139.6648p)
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
set num_threads=1
set sqrnoise
set filetype=ascii

* both quads held, at each IF; then both RF couplings at 1.8 GHz into the copy's gates
noise v(ifip,ifin) VIN lin 1 10meg 10meg 1
write noise_held_i.raw
noise v(ifqp,ifqn) VIN lin 1 10meg 10meg 1
write noise_held_q.raw
noise v(gp2,gn2) VPIN lin 1 1.8g 1.8g 1
write noise_coupling.raw

* fold currents of each channel with both quads held
alter @vin[acmag] = 0
alter @ifoldip[acmag] = 1
alter @ifoldin[acmag] = 1
ac lin 1 10meg 10meg
write fold_held_i.raw v(ifip) v(ifin)
alter @ifoldip[acmag] = 0
alter @ifoldin[acmag] = 0
alter @ifoldqp[acmag] = 1
alter @ifoldqn[acmag] = 1
ac lin 1 10meg 10meg
write fold_held_q.raw v(ifqp) v(ifqn)

* I balanced, Q held
alter @ifoldqp[acmag] = 0
alter @ifoldqn[acmag] = 0
alter @ifoldip[acmag] = 1
alter @ifoldin[acmag] = 1
alter vloi dc = 0
ac lin 1 10meg 10meg
write fold_balanced_i.raw v(ifip) v(ifin)
alter @ifoldip[acmag] = 0
alter @ifoldin[acmag] = 0
alter @vin[acmag] = 1
op
write op_balanced_i.raw
noise v(ifip,ifin) VIN lin 1 10meg 10meg 1
write noise_balanced_i.raw

* 5 mV differential steps on the LO gates, for each device's transconductance
alter vloi dc = 2.5m
op
write op_plus_i.raw
alter vloi dc = -2.5m
op
write op_minus_i.raw

* Steering over the LO swing. We ramp the LO difference over 0.9 s with the copy's LO stopped, in
* place of the single channel's DC sweep. In the HSPICE compatibility mode that signoff sets, ngspice
* solves every point of a DC sweep from scratch, and with the copy in the deck each one needs gmin
* stepping (about 4 s a point, and 12 minutes more a run at tt). The ramp keeps the 10 mV
* differential steps, warm-starts each one, and draws picoamperes through the capacitors. At tt its
* steering came within 0.03 % of the DC sweep's, and input_i_nv and input_q_nv within 0.004 %.
alter @vloip2[sin] = [ 0 0 1.79e9 ]
alter @vloin2[sin] = [ 0 0 1.79e9 ]
alter @vloqp2[sin] = [ 0 0 1.79e9 1.396648e-10 ]
alter @vloqn2[sin] = [ 0 0 1.79e9 1.396648e-10 ]
alter @vloi[pwl] = [ 0 -0.225 0.9 0.225 ]
tran 10m 0.9 0 10m
write quad_sweep_i.raw
alter @vloi[pwl] = [ 0 0.2 1 0.2 ]

alter vloi dc = 0
alter @vin[acmag] = 0
alter @idip[acmag] = 1
alter @idin[acmag] = 1
ac lin 1 1.79g 1.79g
write source_admittance_i.raw v(xcore.xi.dp) v(xcore.xi.dn)

* Q balanced, I held
alter @idip[acmag] = 0
alter @idin[acmag] = 0
alter vloi dc = 0.2
alter @ifoldqp[acmag] = 1
alter @ifoldqn[acmag] = 1
alter vloq dc = 0
ac lin 1 10meg 10meg
write fold_balanced_q.raw v(ifqp) v(ifqn)
alter @ifoldqp[acmag] = 0
alter @ifoldqn[acmag] = 0
alter @vin[acmag] = 1
op
write op_balanced_q.raw
noise v(ifqp,ifqn) VIN lin 1 10meg 10meg 1
write noise_balanced_q.raw

alter vloq dc = 2.5m
op
write op_plus_q.raw
alter vloq dc = -2.5m
op
write op_minus_q.raw
alter @vloq[pwl] = [ 0 -0.225 0.9 0.225 ]
tran 10m 0.9 0 10m
write quad_sweep_q.raw
alter @vloq[pwl] = [ 0 0.2 1 0.2 ]

alter vloq dc = 0
alter @vin[acmag] = 0
alter @idqp[acmag] = 1
alter @idqn[acmag] = 1
ac lin 1 1.79g 1.79g
write source_admittance_q.raw v(xcore.xq.dp) v(xcore.xq.dn)

* both LOs at the copy's quad gates, the last four of twelve periods from the operating point
alter @vloip2[sin] = [ 0 0.2 1.79e9 ]
alter @vloin2[sin] = [ 0 -0.2 1.79e9 ]
alter @vloqp2[sin] = [ 0 0.2 1.79e9 1.396648e-10 ]
alter @vloqn2[sin] = [ 0 -0.2 1.79e9 1.396648e-10 ]
option interp
tran 1p 6.7n 4.47n 1p
write lo_gates.raw v(lip2) v(lin2) v(lqp2) v(lqn2)
.endc
.end

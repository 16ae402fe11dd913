Schimix noise: .noise with the quad held and balanced, the couplings at RF and the LO at the quad gates
.include ../circuits/mixer_core.spice

* measure.noise reads the files written below and classifies every contribution by the nets on
* its device's terminals, so no line here names a device inside the core.
.options savecurrents

VDD vdd 0 {vdd}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* core driven directly: RF gates from VRF and LO gates at VLO +- 200 mV, each through a 50 ohm
* source whose noise is excluded from the figure; ELON mirrors VLOP, so one source sets the LO
* difference
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias
VIN gps vrf dc 0 ac 1
RGP gps gp 50 noisy=0
RGN vrf gn 50 noisy=0
VLOP lps vlo 0.2
ELON lns vlo lps vlo -1
RLP lps lp 50 noisy=0
RLN lns ln 50 noisy=0
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas mixer_core
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

* test currents at the quad's common sources and at the fold nodes, each off but in its own .ac
IDP xcore.dp 0 dc 0 ac 0
IDN xcore.dn 0 dc 0 ac 0 180
IFOLDP xcore.fp 0 dc 0 ac 0
IFOLDN xcore.fn 0 dc 0 ac 0 180

* copy of the chain as in the top level, with its own bias and DAC: RF pins through the RF
* coupling, and the LO (400 mV peak differential) from 50 ohm through the LO coupling
XBIAS2 vdd 0 nbias2 ncas2 pbias2 pcas2 vlo2 vrf2 ndac2 bias
VPIN rfp 0 dc 0 ac 1
VPN rfn 0 0
XCRF rfp rfn gp2 gn2 vrf2 0 coupling
VLOP2 los_p 0 dc 0 sin(0 0.2 1.79g)
VLON2 los_n 0 dc 0 sin(0 -0.2 1.79g)
RLOP2 los_p lop 50 noisy=0
RLON2 los_n lon 50 noisy=0
XCLO lop lon lp2 ln2 vlo2 0 coupling
XCOPY vdd 0 gp2 gn2 lp2 ln2 ifp2 ifn2 nbias2 ncas2 pbias2 pcas2 mixer_core
XLOOP2 vdd 0 ifp2 ifn2 pbias2 pcas2 cm_loop
XDAC2 vdd 0 ifp2 ifn2 t0 t1 t2 t3 t4 t5 half ndac2 trim_dac
CLP2 ifp2 0 0.5p
CLN2 ifn2 0 0.5p
RIF2 ifp2 ifn2 10k

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* quad held, at the IF; then the RF coupling at 1.8 GHz from the pins into the copy's gates
noise v(ifp,ifn) VIN lin 1 10meg 10meg 1
write noise_held.raw
noise v(gp2,gn2) VPIN lin 1 1.8g 1.8g 1
write noise_coupling.raw

* 1 A out of FP and into FN, to the IF with the quad held and balanced
alter @vin[acmag] = 0
alter @ifoldp[acmag] = 1
alter @ifoldn[acmag] = 1
ac lin 1 10meg 10meg
write fold_held.raw v(ifp) v(ifn)
alter vlop dc = 0
ac lin 1 10meg 10meg
write fold_balanced.raw v(ifp) v(ifn)

* quad balanced, each device at half the RF current
alter @ifoldp[acmag] = 0
alter @ifoldn[acmag] = 0
alter @vin[acmag] = 1
op
write op_balanced.raw
noise v(ifp,ifn) VIN lin 1 10meg 10meg 1
write noise_balanced.raw

* 5 mV differential steps on the LO gates, for each device's transconductance, then the quad's
* steering over the LO swing. Each point of the sweep starts gmin stepping with the common-mode
* loops in the deck, so it steps by 10 mV differential, which moved input_nv by 0.002 % against
* 5 mV and the run at ss_cold from 6.4 to 3.5 minutes
alter vlop dc = 2.5m
op
write op_plus.raw
alter vlop dc = -2.5m
op
write op_minus.raw
dc vlop -0.225 0.225 5m
write quad_sweep.raw

* 1 A out of DP and into DN at the LO frequency, for the common-source capacitance
alter vlop dc = 0
alter @vin[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
ac lin 1 1.79g 1.79g
write source_admittance.raw v(xcore.dp) v(xcore.dn)

* LO at the copy's quad gates, the last four of twelve periods from the operating point; the
* output starts late and on a 1 ps grid, since every device current is kept
option interp
tran 1p 6.7n 4.47n 1p
write lo_gates.raw v(lp2) v(ln2)
.endc
.end

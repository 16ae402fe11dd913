Schimix model: fold split and IF admittance at one branch current, quad held in one state
* measure.model fills in the probe core, the operating point of blocks_ac.sp, the DC current draw
* taken from each fold node, and CASCODE_P with the IFP side's cascode fingers
.param draw=0

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* Balanced, the quad passes fold current across to the other side through each pair's second
* device, so it is held switched, as it is for most of each LO cycle. 0.3 V is past the LO's
* 0.19 V peak at the gates.
VGP gp 0 {op_vrf}
VGN gn 0 {op_vrf}
VLP lp 0 {op_vlo + 0.3}
VLN ln 0 {op_vlo - 0.3}

* core, DAC at code 32 with the half-LSB cell on, IF load
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}

* PBIAS held, so the loop does not put back the branch current that the draw takes
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
VPBIAS pbias 0 {op_pbias}

CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

* test currents into the fold and IF nodes; the draw lowers both cascodes' current
IFOLDP 0 fp dc {-draw} ac 0
IFOLDN 0 fn dc {-draw} ac 0
IIFP 0 ifp dc 0 ac 0
IIFN 0 ifn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* branch current left by the draw
op
let branch = CASCODE_P
print branch

* fold nodes to IF, differential unit current
alter @ifoldp[acmag] = 1
alter @ifoldn[acmag] = 1
alter @ifoldn[acphase] = 180
ac dec 10 1e6 1e10
let fold_re = real(v(ifp) - v(ifn))
let fold_im = imag(v(ifp) - v(ifn))
wrdata fold.dat fold_re fold_im

* IF to IF
alter @ifoldp[acmag] = 0
alter @ifoldn[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = 1
alter @iifn[acphase] = 180
ac dec 10 1e6 1e10
let if_re = real(v(ifp) - v(ifn))
let if_im = imag(v(ifp) - v(ifn))
wrdata if.dat if_re if_im
quit
.endc
.end

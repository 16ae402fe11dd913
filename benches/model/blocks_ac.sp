Schimix model: operating point and the couplings' transfers
* measure.model fills in the probe core (mixer_core with its fold nodes brought out) and runs this deck

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* RF and LO from 50 ohm through their couplings, quiet at DC
VRFP rfs_p 0 dc 0 ac 0
VRFN rfs_n 0 dc 0 ac 0
RRFP rfs_p rfp 50
RRFN rfs_n rfn 50
VLOP los_p 0 dc 0 ac 0
VLON los_n 0 dc 0 ac 0
RLOP los_p lop 50
RLON los_n lon 50
XCRF rfp rfn gp gn vrf 0 coupling
XCLO lop lon lp ln vlo 0 coupling

* core, DAC at code 32 with the half-LSB cell on, IF load
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

.control
set num_threads=1

op
let op_ifp = v(ifp)
let op_ifn = v(ifn)
let op_fp = v(fp)
let op_fn = v(fn)
let op_vrf = v(vrf)
let op_vlo = v(vlo)
let op_pbias = v(pbias)
print op_ifp op_ifn op_fp op_fn op_vrf op_vlo op_pbias

* RF pins to gates at 1.8 GHz
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 1.8e9 1.8e9
let rf_gain = mag((v(gp) - v(gn)) / (v(rfp) - v(rfn)))
let rf_y = -i(vrfp) / v(rfp)
let rf_g = real(rf_y)
let rf_c = imag(rf_y) / (2 * pi * 1.8e9)
print rf_gain rf_g rf_c

* LO pins to gates at 1.79 GHz
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vlop[acmag] = 0.5
alter @vlon[acmag] = 0.5
alter @vlon[acphase] = 180
ac lin 1 1.79e9 1.79e9
let lo_gain = mag((v(lp) - v(ln)) / (v(lop) - v(lon)))
let lo_y = -i(vlop) / v(lop)
let lo_g = real(lo_y)
let lo_c = imag(lo_y) / (2 * pi * 1.79e9)
print lo_gain lo_g lo_c

quit
.endc
.end

Schimix model: RF pair at DC, fold nodes held, and the DAC's currents
* measure.model fills in the probe core and the operating point of blocks_ac.sp

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias

* gates from the RF bias, split by vd; quad held in one state
VD vd 0 dc 0
BGP gp 0 v = {op_vrf} + v(vd) / 2
BGN gn 0 v = {op_vrf} - v(vd) / 2
VLP lp 0 {op_vlo + 0.3}
VLN ln 0 {op_vlo - 0.3}

* fold and IF nodes held at their operating point; the DAC's outputs through ammeters
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
VFP fp 0 {op_fp}
VFN fn 0 {op_fn}
VIFP ifp 0 {op_ifp}
VIFN ifn 0 {op_ifn}
XDAC vdd 0 dacp dacn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VDACP dacp ifp 0
VDACN dacn ifn 0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DAC currents at code 32
op
let dac_p = i(vdacp)
let dac_n = i(vdacn)
print dac_p dac_n

* RF pair through the held quad
dc vd -0.3 0.3 0.005
let pair_p = i(vfp)
let pair_n = i(vfn)
wrdata pair.dat pair_p pair_n

quit
.endc
.end

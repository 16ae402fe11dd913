Schimix model: load law of the IFP side down to cut-off, quad held in one state
* measure.model fills in the probe core and the operating point of blocks_ac.sp

VDD vdd 0 {vdd}
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias
VGP gp 0 {op_vrf}
VGN gn 0 {op_vrf}
VLP lp 0 {op_vlo + 0.3}
VLN ln 0 {op_vlo - 0.3}

* The fold nodes are free, so the branch current stays the PMOS source's less the quad's
* while IFP is swept.
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas fp fn mixer_core_probe
VIFP ifp ifq dc 0
VIFQ ifq 0 {op_ifp}
VIFN ifn 0 {op_ifn}
XDAC vdd 0 dacp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VDACP dacp ifp 0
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

* CASCODE_SAVES and CASCODE_P are filled in by measure.model with the IFP side's cascode fingers
.save v(ifp) i(vifp) i(vdacp) CASCODE_SAVES

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vifp -0.6 0.08 0.005
let load_v = v(ifp)
let load_i = i(vdacp) - i(vifp)
let load_cascode = CASCODE_P
wrdata load.dat load_v load_i load_cascode
quit
.endc
.end

Schimix cm_loop: common-mode loop gain broken at the sense gates, and start-up from zero
.include ../circuits/mixer_core.spice
.include bias_equation.spice

* lbrk and cbrk break the loop for AC; rcopy connects the copy of the sense gates. The
* transients set them to a short, an open and a disconnect.
.param tramp=10n lbrk=1e6 cbrk=1 rcopy=1m

* supply: full for the op and the AC run, a ramp from zero in the transients
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* RF and LO pins quiet, 50 ohm per side
RRFP rfp 0 50
RRFN rfn 0 50
RLOP lop 0 50
RLON lon 0 50

* IF load
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

* the IP as in the top level, trim at code 32 with the half-LSB cell on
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
VT5 t5 vdd 0
VHALF half vdd 0

* loop broken at its sense gates: closed for DC through the inductors, driven for AC in common
* mode through the capacitors
XLOOP vdd 0 sp sn pbias pcas cm_loop
LBRP ifp sp {lbrk}
LBRN ifn sn {lbrk}
CINP inj sp {cbrk}
CINN inj sn {cbrk}
VINJ inj 0 dc 0 ac 1

* The IF nodes lose the sense gates to the break, so a copy of the two sense devices loads them,
* drains held at the loop's own SNS level. Sizes follow XMSP and XMSN in circuits/cm_loop.spice.
RCPP ifp cgp {rcopy}
RCPN ifn cgn {rcopy}
XMSPC dcopy cgp 0 0 sky130_fd_pr__nfet_01v8 W=5.5 L=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMSNC dcopy cgn 0 0 sky130_fd_pr__nfet_01v8 W=5.5 L=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
VCOPY dcopy 0 {vsense}
.param vsense=0.5

* replica level: a sense-size diode at half the reference sink's current, read from a copy of the
* sink in XBIAS on its 0 V ammeter; the loop holds the IF common mode there
XMPSC dsc nbias 0 0 sky130_fd_pr__nfet_01v8 W=46 L=0.5 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74
XMPKC dsk ncas dsc 0 sky130_fd_pr__nfet_01v8 W=46 L=0.5 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74
VSINK dsr dsk 0
VSR dsr 0 {vdd / 2}
FREP 0 rep VSINK 0.5
XMREP rep rep 0 0 sky130_fd_pr__nfet_01v8 W=5.5 L=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* I_REF read on NBIAS, as in bias_start: a quarter of the tail reference
XMREF dref nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VREF vdd dref 0

.options method=gear maxord=2 noinit

.control
set num_threads=1

* operating point; the copy's drains then follow SNS
op
let sense_v = v(xloop.sns)
alterparam vsense = $&sense_v
reset
op
let if_level_v = (v(ifp) + v(ifn)) / 2
let replica_v = v(rep)
let loop_out_v = v(pbias)
let i_ref_ua = i(vref) / 2 * 1e6
let vfull = v(vdd)
print if_level_v replica_v loop_out_v i_ref_ua
set cm_op = "$&if_level_v"
set rep_op = "$&replica_v"
set pb_op = "$&loop_out_v"
set v_full = "$&vfull"
set i_op = "$&i_ref_ua"

* dead-loop guard: the bias on its own solution, and the IF common mode at the replica level. The
* sweep is coarse because every point solves the whole IP too; the crossing is interpolated.
dc ieq 2u 120u 1u
let gap = i(veq) - i(vfq)
meas dc loop_a when gap=0 fall=last
let i_loop_ua = loop_a * 1e6
let bias_live = abs($i_op - i_loop_ua) le 0.2 * i_loop_ua
let level_gap = abs($cm_op - $rep_op) / $rep_op
print i_loop_ua level_gap
let live = bias_live & (level_gap le 0.03)
set op_live = "$&live"

* loop gain T = -v(return) / v(injected), phase unwrapped from DC, at the last unity crossing
ac dec 50 1k 10g
let t_loop = -(v(ifp) + v(ifn)) / (v(sp) + v(sn))
let t_db = db(t_loop)
let t_deg = cph(t_loop) * 180 / pi
meas ac t_dc_db find t_db at=1k
meas ac unity_hz when t_db=0 fall=last
meas ac phase_at_unity find t_deg when t_db=0 fall=last
let unity_mhz = unity_hz / 1e6
let margin = 180 + phase_at_unity
set unity_fig = "$&unity_mhz"
set margin_fig = "$&margin"
set dc_gain_fig = "$&t_dc_db"

* fast ramp, loop closed and the copy off
alterparam lbrk=1e-12
alterparam cbrk=1e-18
alterparam rcopy=1e12
reset
save v(vdd) v(ifp) v(ifn) v(pbias)
tran 1n 1u uic
let cm = (v(ifp) + v(ifn)) / 2
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let tlast = vecmax(time * ((abs(cm - $cm_op) gt 0.02 * $cm_op) | (abs(v(pbias) - $pb_op) gt 0.02 * $pb_op)))
let settled = tlast lt vecmax(time)
let settle_fast_us = (tlast - t90) * (tlast gt t90) * 1e6
set fast_settled = "$&settled"
set fast_us = "$&settle_fast_us"

* slow ramp
alterparam tramp=1u
reset
save v(vdd) v(ifp) v(ifn) v(pbias)
tran 2n 2u uic
let cm = (v(ifp) + v(ifn)) / 2
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let tlast = vecmax(time * ((abs(cm - $cm_op) gt 0.02 * $cm_op) | (abs(v(pbias) - $pb_op) gt 0.02 * $pb_op)))
let settled = tlast lt vecmax(time)
let settle_slow_us = (tlast - t90) * (tlast gt t90) * 1e6
let settle_fast_us = $fast_us

* figures only for a live loop, and a settling time only if both runs settle
if $op_live
  let dc_gain_db = $dc_gain_fig
  let unity_mhz = $unity_fig
  let phase_margin_deg = $margin_fig
  print dc_gain_db unity_mhz phase_margin_deg
  if $fast_settled & settled
    let settle_us = settle_fast_us * (settle_fast_us ge settle_slow_us) + settle_slow_us * (settle_slow_us gt settle_fast_us)
    print settle_fast_us settle_slow_us settle_us
  else
    echo "cm_loop: the IF common mode or the loop output not settled by the end of a run, no settling time"
  end
else
  echo "cm_loop: bias off its own solution or the IF common mode off the replica level, no figures"
end
.endc
.end

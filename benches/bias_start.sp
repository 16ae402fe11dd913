Schimix bias_start: bias start-up from zero, fast and slow supply ramps
.include ../circuits/mixer_core.spice
.include bias_equation.spice

.param tramp=10n rhold=1

* supply: full for the op, a ramp from zero in the transient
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

* the IP as in the top level; trim at code 32 with the half-LSB cell on, the inputs ramping with VDD
XBIAS vdd 0 nbias ncas pbias pcas vlo vrf ndac bias
XCRF rfp rfn gp gn vrf 0 coupling
XCLO lop lon lp ln vlo 0 coupling
XCORE vdd 0 gp gn lp ln ifp ifn nbias ncas pbias pcas mixer_core
XLOOP vdd 0 ifp ifn pbias pcas cm_loop
XDAC vdd 0 ifp ifn t0 t1 t2 t3 t4 t5 half ndac trim_dac
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 vdd 0
VHALF half vdd 0

* I_REF read on NBIAS: a quarter of the 40/0.5 tail reference, which carries 8 I_REF, so half
* of its current is I_REF. It reads about 8 % high because its drain sits at VDD.
XMREF dref nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VREF vdd dref 0

* The start-up is held released for the reference op, so a start-up that never lets go shows
* against it. The hold opens to 1e15 ohm for the ramps. A .nodeset is left out because with uic
* it would preset the core's nodes and shorten the start.
RHOLD vdd xbias.xlines.xcore.sense {rhold}

.options method=gear maxord=2 noinit klu

.control
set num_threads=1

* reference
op
let i_ref_ua = i(vref) / 2 * 1e6
let vfull = v(vdd)
print i_ref_ua
set i_op = "$&i_ref_ua"
set v_full = "$&vfull"
set gp_op = "$&v(gp)"
set lp_op = "$&v(lp)"

* dead-bias guard. With the common-mode loop in the deck every point of this sweep starts gmin
* stepping under signoff's ngspice settings, so 1 uA steps (150 points, 1.7 minutes at ss_cold,
* where 0.25 uA took 6.6) find the crossing within 0.02 % of the finer sweep, against a 20 % band
dc ieq 1u 150u 1u
let gap = i(veq) - i(vfq)
meas dc loop_a when gap=0 fall=last
let i_loop_ua = loop_a * 1e6
print i_loop_ua
let live = abs($i_op - i_loop_ua) le 0.2 * i_loop_ua
set op_live = "$&live"
set i_design = "$&i_loop_ua"

* fast ramp
alterparam rhold=1e15
reset
save v(vdd) i(vref) v(gp) v(lp)
tran 1n 1u uic
let i_ua = i(vref) / 2 * 1e6
let i_end = i_ua[length(time) - 1]
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let tlast = vecmax(time * (abs(i_ua - $i_op) gt 0.02 * $i_op))
let settled = (tlast lt vecmax(time)) & (abs(i_end - $i_design) le 0.2 * $i_design)
let settle_fast_us = (tlast - t90) * (tlast gt t90) * 1e6
set fast_settled = "$&settled"
set fast_us = "$&settle_fast_us"

* RF and LO coupling gates within 2 % of their operating point, the band of the reference current
let tgate = vecmax(time * ((abs(v(gp) - $gp_op) gt 0.02 * $gp_op) | (abs(v(lp) - $lp_op) gt 0.02 * $lp_op)))
let gates_settled = tgate lt vecmax(time)
let coupling_fast_us = (tgate - t90) * (tgate gt t90) * 1e6
set fast_gates = "$&gates_settled"
set fast_gate_us = "$&coupling_fast_us"

* slow ramp
alterparam tramp=1u
reset
save v(vdd) i(vref) v(gp) v(lp)
tran 2n 2u uic
let i_ua = i(vref) / 2 * 1e6
let i_end = i_ua[length(time) - 1]
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let tlast = vecmax(time * (abs(i_ua - $i_op) gt 0.02 * $i_op))
let settled = (tlast lt vecmax(time)) & (abs(i_end - $i_design) le 0.2 * $i_design)
let settle_slow_us = (tlast - t90) * (tlast gt t90) * 1e6
let settle_fast_us = $fast_us
let tgate = vecmax(time * ((abs(v(gp) - $gp_op) gt 0.02 * $gp_op) | (abs(v(lp) - $lp_op) gt 0.02 * $lp_op)))
let gates_settled = tgate lt vecmax(time)
let coupling_slow_us = (tgate - t90) * (tgate gt t90) * 1e6
let coupling_fast_us = $fast_gate_us

* a run still outside the band at its end has no settling time
if $op_live & $fast_settled & settled
  let settle_us = settle_fast_us * (settle_fast_us ge settle_slow_us) + settle_slow_us * (settle_slow_us gt settle_fast_us)
  print settle_fast_us settle_slow_us settle_us
  if $fast_gates & gates_settled
    let coupling_settle_us = coupling_fast_us * (coupling_fast_us ge coupling_slow_us) + coupling_slow_us * (coupling_slow_us gt coupling_fast_us)
    print coupling_fast_us coupling_slow_us coupling_settle_us
  else
    echo "bias_start: a coupling gate not settled by the end of a run, no coupling settling time"
  end
else
  echo "bias_start: I_REF off the loop's own solution or not settled by the end of a run, no settling time"
end
.endc
.end

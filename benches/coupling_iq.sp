Schimix coupling_iq: the pair's RF and LO coupling gates after a supply ramp from zero, fast and slow
.include ../circuits/mixer_core.spice
.include ../circuits/mixer_iq.spice

.param tramp=10n

* supply: full for the op, a ramp from zero in the transient
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* RF and LO pins quiet, 50 ohm per side
RRFP rfp 0 50
RRFN rfn 0 50
RLOIP loip 0 50
RLOIN loin 0 50
RLOQP loqp 0 50
RLOQN loqn 0 50

* IF loads
CLIP ifip 0 0.5p
CLIN ifin 0 0.5p
RIFI ifip ifin 10k
CLQP ifqp 0 0.5p
CLQN ifqn 0 0.5p
RIFQ ifqp ifqn 10k

* the pair as in its top level; both trims at code 32 with the half-LSB cell on, ramping with VDD
XBIAS vdd 0 nbias ncas pbiasi pbiasq pcas vlo vrf ndaci ndacq bias_iq
XCRF1 rfp rfn gp gn vrf 0 coupling
XCRF2 rfp rfn gp gn vrf 0 coupling
XCLOI loip loin lip lin vlo 0 coupling
XCLOQ loqp loqn lqp lqn vlo 0 coupling
XCORE vdd 0 gp gn lip lin lqp lqn ifip ifin ifqp ifqn nbias ncas pbiasi pbiasq pcas mixer_iq
XLOOPI vdd 0 ifip ifin pbiasi pcas cm_loop
XLOOPQ vdd 0 ifqp ifqn pbiasq pcas cm_loop
XDACI vdd 0 ifip ifin t0 t0 t0 t0 t0 t5 half ndaci trim_dac
XDACQ vdd 0 ifqp ifqn t0 t0 t0 t0 t0 t5 half ndacq trim_dac
VT0 t0 0 0
VT5 t5 vdd 0
VHALF half vdd 0

.options method=gear maxord=2 noinit klu

.control
set num_threads=1

* operating point
op
let vfull = v(vdd)
set v_full = "$&vfull"
set gp_op = "$&v(gp)"
set gn_op = "$&v(gn)"
set lip_op = "$&v(lip)"
set lqp_op = "$&v(lqp)"

* fast ramp
save v(vdd) v(gp) v(gn) v(lip) v(lqp)
tran 1n 1u uic
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let off_rf = (abs(v(gp) - $gp_op) gt 0.02 * $gp_op) | (abs(v(gn) - $gn_op) gt 0.02 * $gn_op)
let off_lo = (abs(v(lip) - $lip_op) gt 0.02 * $lip_op) | (abs(v(lqp) - $lqp_op) gt 0.02 * $lqp_op)
let tgate = vecmax(time * (off_rf | off_lo))
let fast_settled = tgate lt vecmax(time)
let coupling_fast_us = (tgate - t90) * (tgate gt t90) * 1e6
set fast_gates = "$&fast_settled"
set fast_gate_us = "$&coupling_fast_us"

* slow ramp
alterparam tramp=1u
reset
save v(vdd) v(gp) v(gn) v(lip) v(lqp)
tran 2n 2u uic
let t90 = vecmin(time + 1 - (v(vdd) ge 0.9 * $v_full))
let off_rf = (abs(v(gp) - $gp_op) gt 0.02 * $gp_op) | (abs(v(gn) - $gn_op) gt 0.02 * $gn_op)
let off_lo = (abs(v(lip) - $lip_op) gt 0.02 * $lip_op) | (abs(v(lqp) - $lqp_op) gt 0.02 * $lqp_op)
let tgate = vecmax(time * (off_rf | off_lo))
let gates_settled = tgate lt vecmax(time)
let coupling_slow_us = (tgate - t90) * (tgate gt t90) * 1e6
let coupling_fast_us = $fast_gate_us

* a run still outside the band at its end has no settling time
if $fast_gates & gates_settled
  let coupling_settle_us = coupling_fast_us * (coupling_fast_us ge coupling_slow_us) + coupling_slow_us * (coupling_slow_us gt coupling_fast_us)
  print coupling_fast_us coupling_slow_us coupling_settle_us
else
  echo "coupling_iq: a coupling gate not settled by the end of a run, no settling time"
end
.endc
.end

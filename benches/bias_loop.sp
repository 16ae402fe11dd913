Schimix bias_loop: beta-multiplier loop gain, broken for AC at the K = 4 gate
.include ../circuits/bias.spice
.include bias_equation.spice

* supply; the core has its own 0 V source, so its current is read alone
VDD vdd 0 {vdd}
VCORE vdd vddc 0
XCORE vddc 0 pb1 nb1 nbg bias_core

* loop break: closed for DC through the inductor, driven for AC through the capacitor
LBRK nb1 nbg 1e6
CINJ inj nbg 1
VINJ inj 0 dc 0 ac 1

* copies of the devices that the block bias hangs on the core's PB1 and NB1, for their gate load:
* the degenerated tail reference on PB1, the mirror diode's NMOS and the DAC reference on NB1. Their
* drains go to low-impedance diodes in the block, so rails stand in for those here. The other PMOS
* mirrors hang on the block's own PB1 diode, outside this loop.
XMPN 0 pb1 spn vdd sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
XRPN vdd spn 0 sky130_fd_pr__res_high_po W=11.28 L=50
XMN3 vdd nb1 0 0 sky130_fd_pr__nfet_01v8 W=10.4 L=2 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
XMND vdd nb1 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* the broken loop takes the K = 4 gate off NB1, so a copy of that device and its resistor
* loads NB1 in its place
XMN2C vdd nb1 rsc 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRSC rsc 0 0 sky130_fd_pr__res_high_po W=0.69 L=6.2

.control
set num_threads=1
op

* I_REF as half the core's supply current, which is both branches and the start-up sense
* current, so it reads about 1.7 uA high at tt
let i_ref_ua = i(vcore) / 2 * 1e6
print i_ref_ua
set i_op = "$&i_ref_ua"

* dead-bias guard
dc ieq 1u 150u 0.25u
let gap = i(veq) - i(vfq)
meas dc loop_a when gap=0 fall=last
let i_loop_ua = loop_a * 1e6
print i_loop_ua

* no figure unless the op lies within 20 % of the loop's own solution
let live = abs($i_op - i_loop_ua) le 0.2 * i_loop_ua
if live
  ac dec 50 1k 10g
  let loop_gain = vecmax(mag(v(nb1) / v(nbg)))
  print loop_gain
else
  echo "bias_loop: I_REF off the loop's own solution, no loop gain"
end
.endc
.end

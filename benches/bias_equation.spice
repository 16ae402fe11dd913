* Open-loop copy of the beta multiplier's reference pair, for the dead-bias guard
* The deck sweeps IEQ. Where the K = 4 side returns the forced current, i(veq) = i(vfq), is the
* loop's own solution at this corner, found apart from the bias under test and its start-up.
* Sizes follow bias_core in circuits/bias.spice.

IEQ vdd nfq dc 20u
VFQ nfq neq 0
XMN1E neq neq 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2E deq neq req 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRSE req 0 0 sky130_fd_pr__res_high_po W=0.69 L=6.2
VEQ vdd deq 0

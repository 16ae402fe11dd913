* AC coupling of a differential input onto gates biased from VB
.subckt coupling INP INN OUTP OUTN VB VSS

* about 8 pF, over ten times the RF pair's 0.64 pF of gate load
XCP INP OUTP sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCN INN OUTN sky130_fd_pr__cap_mim_m3_1 W=63 L=63

* about 1 kohm, small beside the bias replica's output, so the gates settle within the start-up;
* it still stands at seven times the gate reactance (140 ohm) at 1.8 GHz
XRP OUTP VB VSS sky130_fd_pr__res_high_po W=1.41 L=2.2
XRN OUTN VB VSS sky130_fd_pr__res_high_po W=1.41 L=2.2
.ends coupling

* AC coupling of a differential input onto gates biased from VB
.subckt coupling INP INN OUTP OUTN VB VSS

* about 8 pF, ten times the RF pair's gate load (120 um2 of gate per side)
XCP INP OUTP sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCN INN OUTN sky130_fd_pr__cap_mim_m3_1 W=63 L=63

* about 3 kohm: R*C of 24 ns, and with the bias replica's 3 kohm the gates settle within the start-up
XRP OUTP VB VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
XRN OUTN VB VSS sky130_fd_pr__res_high_po W=0.35 L=1.5
.ends coupling

* RF transconductor: NMOS pair on a cascoded tail
.subckt rf_transconductor VSS DP DN GP GN NBIAS NCAS

* RF pair, about 1.3 mA each at 5.3 uA/um (15 mS at tt), moderate inversion; 120 um2 of gate each
* keeps the 10 MHz flicker down, and L = 0.5 tracks the loads' inversion over the corners
XMP DP GP TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.4
XMN DN GN TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.4

* tail cascode, same density as the tail so one bias replica sets both
XMC TAIL NCAS MID VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* tail, 15 times the bias's 20/0.5 reference; at 0.23 V of V_DS against the reference's 0.8 V
* it carries about 2.5 mA at tt
XMT MID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
.ends rf_transconductor

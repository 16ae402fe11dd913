* RF transconductor: NMOS pair on a cascoded tail
.subckt rf_transconductor VSS DP DN GP GN NBIAS NCAS

* RF pair, 1.5 mA each at 6.25 uA/um (about 19 mS); 120 um2 of gate each keeps the flicker
* at 10 MHz near the thermal floor, and L = 0.5 tracks the loads over the corners
XMP DP GP TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.4
XMN DN GN TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.4

* tail cascode, same density as the tail so one bias replica sets both
XMC TAIL NCAS MID VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* tail, 15 times the bias reference (20/0.5 at 200 uA), 10 uA/um
XMT MID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
.ends rf_transconductor

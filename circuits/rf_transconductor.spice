* RF transconductor: NMOS pair on a cascoded tail
.subckt rf_transconductor VSS DP DN GP GN NBIAS NCAS

* RF pair, 1.3 mA each at 4 uA/um (18 mS at tt), moderate inversion. L = 0.5 tracks the loads'
* inversion over the corners, and 320 um keeps V_dsat near 0.2 V at 105 C for the stack at 1.65 V
XMP DP GP TAIL VSS sky130_fd_pr__nfet_01v8 W=320 L=0.5 nf=12 ad=46.4 as=54.1333 pd=323.48 ps=377.393
XMN DN GN TAIL VSS sky130_fd_pr__nfet_01v8 W=320 L=0.5 nf=12 ad=46.4 as=54.1333 pd=323.48 ps=377.393

* tail cascode, same density as the tail so one bias replica sets both; 600 um holds V_dsat to
* 0.12 V at tt, so the tail pair fits under the RF pair at the hot low-supply end
XMC TAIL NCAS MID VSS sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=20 ad=87.0 as=95.7 pd=605.8 ps=666.38

* tail, 15 times the bias's 40/0.5 reference; at 0.19 V of V_DS against the reference's 0.8 V
* it carries about 2.5 mA at tt
XMT MID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=20 ad=87.0 as=95.7 pd=605.8 ps=666.38
.ends rf_transconductor

* LO switching quad
.subckt lo_quad VSS DP DN LP LN FP FN

* 0.75 mA each when balanced at 6 uA/um, so the overdrive stays small against a 200 mV LO swing per side even at ff_hot
XM1 FP LP DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XM2 FN LN DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XM3 FN LP DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XM4 FP LN DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
.ends lo_quad

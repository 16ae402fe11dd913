* LO switching quad
.subckt lo_quad VSS DP DN LP LN FP FN

* 0.64 mA each when balanced, 2.6 uA/um at tt. Twice the first cut's width takes 50 mV off V_GS at
* ff_hot and sharpens the switching there. A wider quad loses more at 1.8 GHz to its gate and
* common-source capacitance than it gains in switching
XM1 FP LP DP VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
XM2 FN LN DP VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
XM3 FN LP DN VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
XM4 FP LN DN VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
.ends lo_quad

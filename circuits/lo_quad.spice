* LO switching quad
.subckt lo_quad VSS DP DN LP LN FP FN

* 0.65 mA each when balanced at 5.4 uA/um, so the overdrive stays small against a 200 mV LO swing per side even at ff_hot
XM1 FP LP DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
XM2 FN LN DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
XM3 FN LP DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
XM4 FP LN DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
.ends lo_quad

* Folded PMOS cascode with diode-connected NMOS loads
.subckt folded_load VDD VSS FP FN IFP IFN PBIAS PCAS

* PMOS sources, I_RF + I_C (1.62 mA at tt), on the gate that the common-mode loop sets;
* 2.8 uA/um keeps V_dsat near 0.19 V, so the fold node has room at 1.65 V
XMSP FP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=585 L=0.5 nf=20 ad=84.825 as=93.3075 pd=590.8 ps=649.88
XMSN FN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=585 L=0.5 nf=20 ad=84.825 as=93.3075 pd=590.8 ps=649.88

* cascodes: short L so PCAS stays above VSS at ss_cold, wide for 4.6 mS against the source's 0.26 mS
* and a V_dsat of 0.11 V at tt; each sits in its own n-well tied to its fold node
XMCP IFP PCAS FP FP sky130_fd_pr__pfet_01v8 W=192 L=0.15 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9
XMCN IFN PCAS FN FN sky130_fd_pr__pfet_01v8 W=192 L=0.15 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9

* diode loads, 0.39 mA at 0.38 V overdrive at tt (1.9 mS), for the gain and the cut-off amplitude;
* long L keeps g_m close to square law
XMLP IFP IFP VSS VSS sky130_fd_pr__nfet_01v8 W=22 L=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMLN IFN IFN VSS VSS sky130_fd_pr__nfet_01v8 W=22 L=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

* fold-node bypass, 1 pF: 44 ohm at 3.6 GHz against 240 ohm into the cascode, 16 kohm at the IF
XCP FP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCN FN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends folded_load

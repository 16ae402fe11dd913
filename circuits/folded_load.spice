* Folded PMOS cascode with diode-connected NMOS loads
.subckt folded_load VDD VSS FP FN IFP IFN PBIAS PCAS

* PMOS sources, I_RF + I_C (1.65 mA at tt), 9.75 times the bias's 40/0.5 reference;
* 4 to 5 uA/um keeps V_dsat near 0.25 V
XMSP FP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=390 L=0.5 nf=39 ad=56.55 as=56.55 pd=401.6 ps=401.6
XMSN FN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=390 L=0.5 nf=39 ad=56.55 as=56.55 pd=401.6 ps=401.6

* cascodes: short L so PCAS stays above VSS at ss_cold, wide for about 4 mS against the source's r_o;
* each sits in its own n-well tied to its fold node
XMCP IFP PCAS FP FP sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=112.3
XMCN IFN PCAS FN FN sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=112.3

* diode loads, 0.43 mA at 0.44 V overdrive at tt, for the gain and the cut-off amplitude;
* long L keeps g_m close to square law
XMLP IFP IFP VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMLN IFN IFN VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* fold-node bypass, 1 pF: 44 ohm at 3.6 GHz against 240 ohm into the cascode, 16 kohm at the IF
XCP FP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCN FN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends folded_load

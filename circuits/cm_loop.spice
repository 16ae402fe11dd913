* Common-mode loop: load current held at twice the bias's reference sink on PBIAS
.subckt cm_loop VDD VSS IFP IFN PBIAS PCAS

* sense: one 5.5 um finger of each load at its gate, so each carries a quarter of that side's
* I_L (100 uA at tt) and the IF sees only gate capacitance
XMSP SNS IFP VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMSN SNS IFN VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* sense current back onto PBIAS against the reference sink, so PBIAS rises when I_L is high.
* Wide, so SNS stays 0.45 V or more and the sense saturated at ss_cold and at the hot, low-supply
* end; 50 mV on 240 ohm about halves the pair's weak-inversion mismatch
XMPD SNS SNS SPD VDD sky130_fd_pr__pfet_01v8 W=240 L=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XMPO PBIAS SNS SPO VDD sky130_fd_pr__pfet_01v8 W=240 L=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
XRPD VDD SPD VSS sky130_fd_pr__res_high_po W=5.73 L=3
XRPO VDD SPO VSS sky130_fd_pr__res_high_po W=5.73 L=3

* dominant pole, 14.5 pF beside the sources' 3 pF of gate, for 43 to 66 MHz of unity gain. It goes
* to VSS so that PBIAS starts low at power-up: the sources then start on and the sense pulls PBIAS
* up at once, where a cap to VDD would leave the reference sink alone to slew it down by 1.2 V
XCPB PBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=85 L=85

* PCAS is a 10 kohm node, so the cascodes' gates follow a common-mode step above 20 MHz and the
* core's PBIAS-to-IF transfer peaks near 100 MHz; 1.8 pF holds them
XCPC PCAS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends cm_loop

* StrongARM comparator with input filter and SR output latch
.subckt comparator VDD VSS INP INN CK Q

* input filter
* 3 kohm and 1 pF, about 3 ns, so LO ripple drops over 30 times and kickback is gone in half a clock
XRFP INP INPF VSS sky130_fd_pr__res_high_po W=1.41 L=12
XRFN INN INNF VSS sky130_fd_pr__res_high_po W=1.41 L=12
* five times the pair's gate capacitance, so kickback stays off the IF nodes
XCFP INPF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCFN INNF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* input pair, 24 um2 each: about 1.0 mV threshold mismatch between the two
XM1 DIP INPF TAIL VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM2 DIN INNF TAIL VSS sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* tail switch, short L to start the evaluation sharply
XM7 TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* regenerative latch, OUTP falls when INP is higher
* NMOS pair 4 um2 each, about 0.4 mV referred to the input
XM3 OUTP OUTN DIP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 OUTN OUTP DIN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* PMOS pair acts late in the decision, under 0.1 mV at the input
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* precharge while CK is low, small since the half clock is long
XMR1 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OUTN CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 DIP CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 DIN CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* Both outputs dip to about 0.6 V before a small input resolves. The strong PMOS
* holds this threshold 60 to 160 mV above that of the set and reset gates.
XMI1 OUTPB OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 OUTPB OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3 OUTNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 OUTNB OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset gates
* SET rises only once OUTP is low and OUTN is back high, so the latch never sees
* both asserted and Q does not glitch. Series PMOS and wide NMOS keep the threshold low.
XMG1 SETPU OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 SET OUTNB SETPU VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 SET OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4 SET OUTNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5 RESETPU OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG6 RESET OUTPB RESETPU VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG7 RESET OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG8 RESET OUTPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR latch, holds Q through the precharge
* series PMOS four times the NMOS width for even edges into a buffer and a bridge
XMS1 QPU RESET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 Q QB QPU VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 Q RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5 QBPU SET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 QB Q QBPU VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 QB SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS8 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator

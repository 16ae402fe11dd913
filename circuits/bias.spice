* Beta-multiplier bias with start-up, mirrors and replica levels

* beta multiplier and its start-up; NBG is the gate of the K = 4 device, so the loop can be opened
.subckt bias_core VDD VSS PB1 NB1 NBG
* reference pair, K = 4 sets g_m1 = 1/R in square law; long L for low output conductance
XMN1 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 PB1 NBG RS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* sets I_REF to about 24 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=6.2
XMP1 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP2 NB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* start-up: SENSE stays low until the mirror conducts, and XMS1 feeds NB1 until then
XMS3 SENSE PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down of a few uA, so the running mirror lifts SENSE to VDD and XMS1 is fully off.
* Not W=0.42: at L=20 its ss model has a negative Pclm and can't be solved at zero bias.
XMS2 SENSE VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1 NB1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_core

.subckt bias VDD VSS NBIAS NCAS PBIAS PCAS VLO VRF NDAC
XCORE VDD VSS PB1 NB1 NB1 bias_core

* tail reference, 8 I_REF (about 190 uA) at the tail's 10 uA/um; the tail is 15 of these
XMPN NBIAS PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS source reference, taken from NBIAS so the source and tail track; the sources are 9.75 of these
XMPS PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* tail cascode gate: a tail-density diode on 0.22 V of res_high_po, the bottom device's V_DS at tt
XMPC NCAS PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNC NCAS NCAS NCR VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNC NCR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=8.9

* RF gate level: a diode near the RF pair's density on 0.45 V, the tail node at tt. 16 I_REF
* (about 385 uA) on 1.2 kohm keeps the output low, so the coupling capacitors charge within
* the start-up
XMPR VRF PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=1 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XMRF VRF VRF VRR VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRRF VRR VSS VSS sky130_fd_pr__res_high_po W=6.1 L=21

* LO gate level: a quad-density diode on 0.69 V, the RF drains at tt, at 16 I_REF as for VRF
XMPL VLO PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=1 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XMLO VLO VLO VLR VSS sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XRLO VLR VSS VSS sky130_fd_pr__res_high_po W=5.52 L=31

* PMOS cascode gate: a cascode-density diode hung 0.37 V below VDD at tt, so the fold node sits there
XRPC VDD PCT VSS sky130_fd_pr__res_high_po W=0.69 L=16.5
XMCR PCAS PCAS PCT PCT sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCK PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* trim DAC reference, 12.5 uA out of the DAC's PMOS diode
XMND NDAC NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias

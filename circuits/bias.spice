* Beta-multiplier bias with start-up, mirrors and replica levels

* beta multiplier and its start-up; NBG is the gate of the K = 4 device, so the loop can be opened
.subckt bias_core VDD VSS PB1 NB1 NBG
* reference pair, K = 4 sets g_m1 = 1/R in square law; long L for low output conductance
XMN1 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 PB1 NBG RS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* sets I_REF to about 24 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=6.2
XMP1 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP2 NB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* start-up: SENSE stays low until the mirror conducts, and XMS1 feeds NB1 until then
XMS3 SENSE PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pull-down of a few uA, so the running mirror lifts SENSE to VDD and XMS1 is fully off.
* Not W=0.42: at L=20 its ss model has a negative Pclm and can't be solved at zero bias.
XMS2 SENSE VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1 NB1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_core

.subckt bias VDD VSS NBIAS NCAS PBIAS PCAS VLO VRF NDAC
XCORE VDD VSS PB1 NB1 NB1 bias_core

* PMOS mirrors on PB1 are at L = 0.5, so the VLO and VRF sources keep V_dsat near 0.15 V at tt

* tail reference, 8 I_REF (about 195 uA) at the tail's 5 uA/um; the tail is 15 of these
XMPN NBIAS PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* PMOS source reference, taken from NBIAS so the source and tail track; the sources are 9.4 of these
XMPS PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=4 ad=8.99 as=13.485 pd=63.16 ps=94.74

* tail cascode gate: a tail-density diode on 0.19 V of res_high_po, the bottom device's V_DS at tt.
* That is 1.6 times the tail's V_dsat, enough for 50 mV of margin at ss_cold
XMPC NCAS PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMNC NCAS NCAS NCR VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRNC NCR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=7.4

* RF gate level: a diode at the RF pair's density on 0.40 V, the tail node at tt. 16 I_REF
* (about 375 uA) on 1.1 kohm keeps the output low, so the coupling capacitors charge within
* the start-up
XMPR VRF PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
XMRF VRF VRF VRR VSS sky130_fd_pr__nfet_01v8 W=96 L=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
XRRF VRR VSS VSS sky130_fd_pr__res_high_po W=6.1 L=18.9

* LO gate level: a quad-density diode on about 2.1 kohm, which asks for more than the PMOS source
* can give, so the PMOS runs just out of saturation and VLO sits 0.07 to 0.11 V below VDD at every
* corner. The RF drains then get the quad's whole surplus, which slow silicon with low resistors at
* 105 C and 1.65 V needs
XMPL VLO PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=384 L=0.5 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42
XMLO VLO VLO VLR VSS sky130_fd_pr__nfet_01v8 W=192 L=0.15 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XRLO VLR VSS VSS sky130_fd_pr__res_high_po W=5.52 L=34

* PMOS cascode gate: a divider from VDD to a load replica puts PMID about halfway between VDD and
* the IF level, and a cascode-density diode hangs PCAS below it, so the fold node sits at PMID.
* The room left by the loads' V_GS is then split between the PMOS source and cascode at every
* corner and supply. 39 uA in the divider at tt, 8 uA in the diode
XRPT VDD PMID VSS sky130_fd_pr__res_high_po W=0.69 L=20
XRPB PMID PLD VSS sky130_fd_pr__res_high_po W=0.69 L=20
XMLR PLD PLD VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMCR PCAS PCAS PMID PMID sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCK PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim DAC reference, 12.5 uA out of the DAC's PMOS diode
XMND NDAC NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias

* Beta-multiplier bias with start-up, mirrors and replica levels

* beta multiplier and its start-up; NBG is the gate of the K = 4 device, so the loop can be opened
.subckt bias_core VDD VSS PB1 NB1 NBG
* reference pair, K = 4 sets g_m1 = 1/R in square law; long L for low output conductance
XMN1 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 PB1 NBG RS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* sets I_REF to about 24 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=6.2
* PMOS pair on 11.8 kohm each, 0.28 V at tt. Undegenerated at 16/0.5, their 2 mV V_T sigma moved
* I_REF by 7 % and the gain at ss_cold by 0.2 dB. The mirrors at L = 0.5 hang on PB1 in the block,
* and XMN2 keeps 0.11 V above V_dsat at ss_cold
XMP1 PB1 PB1 SP1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP2 NB1 PB1 SP2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRP1 VDD SP1 VSS sky130_fd_pr__res_high_po W=1.41 L=50
XRP2 VDD SP2 VSS sky130_fd_pr__res_high_po W=1.41 L=50

* start-up: SENSE stays low until the mirror conducts, and XMS1 feeds NB1 until then
XMS3 SENSE PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pull-down of a few uA, so the running mirror lifts SENSE to VDD and XMS1 is fully off.
* Not W=0.42: at L=20 its ss model has a negative Pclm and can't be solved at zero bias.
XMS2 SENSE VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4/0.5 brings the bias up within about 0.1 us at ss_cold, so the pair's replicas, which charge
* four coupling capacitors each, settle inside the start-up; at 1/1 the pair's gates took 0.44 us
XMS1 NB1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_core

* reference, mirrors and replica levels shared by every channel
.subckt bias_lines VDD VSS NBIAS NCAS PCAS VLO VRF NB1
XCORE VDD VSS PBB NB1 NB1 bias_core

* PB1 for the mirrors, I_REF from NB1 into an undegenerated diode. 4 % wider than XMN1, since its
* drain sits at PB1, below NB1, and at equal size it left NCAS, VRF and VLO 3.5 % short
XMN3 PB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=10.4 L=2 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96
XMP3 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* PMOS mirrors on PB1 are at L = 0.5, so the VLO and VRF sources keep V_dsat near 0.15 V at tt

* tail reference, 8 I_REF (about 195 uA) at the tail's 5 uA/um; the tail is 15 of these.
* It shares the core pair's degenerated gate, with an eighth of their resistor, so it follows I_REF
* within the resistors' matching and not the weak-inversion V_T of a small diode
XMPN NBIAS PBB SPN VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14
XRPN VDD SPN VSS sky130_fd_pr__res_high_po W=11.28 L=50
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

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
* corner and supply. 39 uA in the divider at tt, 8 uA in the diode. The tap sits 2 % below the
* middle: at the middle, slow silicon with low resistors at 105 C and 1.65 V left the sources
* 47 mV of margin against the cascodes' 72 once the common-mode loop set their current
XRPT VDD PMID VSS sky130_fd_pr__res_high_po W=0.69 L=20.8
XRPB PMID PLD VSS sky130_fd_pr__res_high_po W=0.69 L=19.2
XMLR PLD PLD VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMCR PCAS PCAS PMID PMID sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCK PCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_lines

* outputs of one channel
.subckt bias_channel VSS NBIAS NCAS NB1 PBIAS NDAC
* common-mode loop reference: sinks I_L / 2 (200 uA at tt) from the PMOS sources' gate, which
* the loop pulls up with a quarter of the load current from each side. Tail density and a cascode
* on NCAS, so its V_DS is the tail's and I_L stays a fixed fraction of I_RF at every corner
XMPS PSC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=46 L=0.5 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74
XMPK PBIAS NCAS PSC VSS sky130_fd_pr__nfet_01v8 W=46 L=0.5 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74

* trim DAC reference, 12.5 uA out of the DAC's PMOS diode
XMND NDAC NB1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias_channel

.subckt bias VDD VSS NBIAS NCAS PBIAS PCAS VLO VRF NDAC
XLINES VDD VSS NBIAS NCAS PCAS VLO VRF NB1 bias_lines
XCH VSS NBIAS NCAS NB1 PBIAS NDAC bias_channel
.ends bias

* quadrature pair: each channel needs its own loop reference and its own DAC reference, since
* two loops on one PBIAS would hold only the pair's mean load current, and two DAC diodes on one
* NDAC would halve each channel's unit current
.subckt bias_iq VDD VSS NBIAS NCAS PBIASI PBIASQ PCAS VLO VRF NDACI NDACQ
XLINES VDD VSS NBIAS NCAS PCAS VLO VRF NB1 bias_lines
XCHI VSS NBIAS NCAS NB1 PBIASI NDACI bias_channel
XCHQ VSS NBIAS NCAS NB1 PBIASQ NDACQ bias_channel
.ends bias_iq

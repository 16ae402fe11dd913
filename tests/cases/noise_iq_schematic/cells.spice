* The cells of the pair's noise test bench
* bias_iq
.subckt bias_iq VDD VSS NBIAS NCAS PBIASI PBIASQ PCAS VLO VRF NDACI NDACQ
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
XMPB PBIASI PBIASI VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
XMPQ PBIASQ PBIASQ VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
XRRF VRF VSS VSS sky130_fd_pr__res_high_po w=6.1 l=21
.ends bias_iq

* trim_dac
.subckt trim_dac VDD VSS IFP IFN T0 T1 T2 T3 T4 T5 HALF NDAC
XMREF NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XMSP IFP T0 NDAC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XMSN IFN T5 NDAC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
.ends trim_dac

* coupling
.subckt coupling INP INN OUTP OUTN VB VSS
XCP INP OUTP sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCN INN OUTN sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XRP OUTP VB VSS sky130_fd_pr__res_high_po W=1.41 L=2.2
XRN OUTN VB VSS sky130_fd_pr__res_high_po W=1.41 L=2.2
.ends coupling

* cm_loop
.subckt cm_loop VDD VSS IFP IFN PBIAS PCAS
XMSP SNS IFP VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=1
XMSN SNS IFN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 nf=1
XMPO PBIAS SNS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24
.ends cm_loop

* rf_transconductor
.subckt rf_transconductor VSS DP DN GP GN NBIAS NCAS
XMP DP GP TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48
XMN DN GN TAIL VSS sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48
XMC TAIL NCAS MID VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30
XMT MID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=30
.ends rf_transconductor

* lo_quad
.subckt lo_quad VSS DP DN LP LN FP FN
XM1 FP LP DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XM2 FN LN DP VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XM3 FN LP DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
XM4 FP LN DN VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24
.ends lo_quad

* folded_load
.subckt folded_load VDD VSS FP FN IFP IFN PBIAS PCAS
XMSP FP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=390 L=0.5 nf=39
XMSN FN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=390 L=0.5 nf=39
XMCP IFP PCAS FP FP sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=16
XMCN IFN PCAS FN FN sky130_fd_pr__pfet_01v8 W=96 L=0.15 nf=16
XMLP IFP IFP VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4
XMLN IFN IFN VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=1 nf=4
XCP FP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCN FN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends folded_load

* mixer_iq
.subckt mixer_iq VDD VSS GP GN LIP LIN LQP LQN IFIP IFIN IFQP IFQN NBIAS NCAS PBIASI PBIASQ PCAS
XI VDD VSS GP GN LIP LIN IFIP IFIN NBIAS NCAS PBIASI PCAS mixer_core
XQ VDD VSS GP GN LQP LQN IFQP IFQN NBIAS NCAS PBIASQ PCAS mixer_core
.ends mixer_iq

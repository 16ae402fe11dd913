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

* mixer_iq, flat as extracted
.subckt mixer_iq VDD VSS GP GN LIP LIN LQP LQN IFIP IFIN IFQP IFQN NBIAS NCAS PBIASI PBIASQ PCAS
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=29.25 l=0.5
X1 xi_dp GP xi_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 xq_xgm_tail GP xq_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 xi_fp LIP xi_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 xq_dp LQP xq_fp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 xi_dn GN xi_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X6 xq_dn GN xq_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X7 xi_fn LIN xi_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 xq_fn LQN xq_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 xi_xgm_tail NCAS xi_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X10 xq_xgm_mid NCAS xq_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X11 xi_dn LIP xi_fn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X12 xq_fn LQP xq_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X13 xi_fn PCAS IFIN xi_fn sky130_fd_pr__pfet_01v8 w=6 l=0.15
X14 xi_xgm_mid NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X15 VSS NBIAS xq_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X16 xq_fn PCAS IFQN xq_fn sky130_fd_pr__pfet_01v8 w=6 l=0.15
X17 xi_fp LIP xi_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X18 xq_fp LQP xq_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X19 xi_fp LIN xi_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X20 xq_dn LQN xq_fp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X21 xq_xgm_tail GN xq_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X22 xi_dn GN xi_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X23 VDD PBIASQ xq_fp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
X24 xi_fp PBIASI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
X26 xi_dp LIN xi_fn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X27 xq_fn LQN xq_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X28 VDD PBIASI xi_fn VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
X29 xq_fn PBIASQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
X30 xi_dp GP xi_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X31 xq_dp GP xq_xgm_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5
X32 IFIP PCAS xi_fp xi_fp sky130_fd_pr__pfet_01v8 w=6 l=0.15
X33 IFQP PCAS xq_fp xq_fp sky130_fd_pr__pfet_01v8 w=6 l=0.15
X35 xi_fp LIP xi_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X36 xq_fp LQP xq_dp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X37 xq_fn LQP xq_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X38 xi_fn LIP xi_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X41 xi_xgm_tail NCAS xi_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X42 xq_xgm_tail NCAS xq_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X43 xq_fp LQN xq_dn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X44 xi_dn LIN xi_fp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X45 IFQP IFQP VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
X46 IFIP IFIP VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
X49 IFQN IFQN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
X50 IFIN IFIN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
X52 xi_xgm_mid xi_xgm_mid xi_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X53 xq_xgm_mid xq_xgm_mid xq_xgm_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X54 xi_fp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X55 xq_fp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X56 xi_fn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X57 xq_fn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
C0 xi_dp VSS 2.1f
C1 xq_fn xq_xgm_tail 0.4f
C2 xi_fp VSS 3.3f
.ends mixer_iq

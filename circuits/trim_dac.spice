* 6-bit current-steering trim DAC with half-LSB cell
* Typed out by circuits/trim_dac.py; change the script, then run it.
.subckt trim_dac VDD VSS IFP IFN T0 T1 T2 T3 T4 T5 HALF NDAC

* Every source is one single-finger unit, repeated. W/L = 1 gives about 0.2 V overdrive at
* 1.56 uA, and 8.1 um2 about 1.75 % current mismatch per unit, 0.14 LSB at the major carry.
* The area was doubled from 4 um2 to bring the DNL over mismatch at ss_cold under 0.5 LSB.

* reference diode, eight units for the 12.5 uA that the bias sinks
XMREF1 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF2 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF3 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF4 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF5 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF6 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF7 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMREF8 NDAC NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14

* bit 0, 1 unit, switch width follows the cell current
XMU0_1 S0 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP0 IFP T0 S0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN0 IFN T0B S0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* own complement of T0, minimum inverter
XMIP0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
XMU1_1 S1 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU1_2 S1 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP1 IFP T1 S1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN1 IFN T1B S1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
XMU2_1 S2 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU2_2 S2 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU2_3 S2 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU2_4 S2 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP2 IFP T2 S2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 IFN T2B S2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
XMU3_1 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_2 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_3 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_4 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_5 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_6 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_7 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU3_8 S3 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP3 IFP T3 S3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3 IFN T3B S3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
XMU4_1 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_2 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_3 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_4 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_5 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_6 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_7 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_8 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_9 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_10 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_11 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_12 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_13 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_14 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_15 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU4_16 S4 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP4 IFP T4 S4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4 IFN T4B S4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP4 T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN4 T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 5, 32 units
XMU5_1 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_2 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_3 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_4 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_5 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_6 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_7 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_8 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_9 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_10 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_11 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_12 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_13 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_14 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_15 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_16 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_17 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_18 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_19 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_20 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_21 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_22 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_23 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_24 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_25 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_26 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_27 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_28 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_29 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_30 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_31 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMU5_32 S5 NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSP5 IFP T5 S5 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN5 IFN T5B S5 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIP5 T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN5 T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-LSB cell, into IFP while HALF is high, else to VSS
XMUH SH NDAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=2.85 nf=1 ad=0.8265 as=0.41325 pd=6.28 ps=3.14
XMSPH IFP HALFB SH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDH VSS HALF SH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPH HALFB HALF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMINH HALFB HALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_dac

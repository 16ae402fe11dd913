* Schimix quadrature pair: one bias, RF coupling and clock gate for an I and a Q channel
.subckt schimix_iq VDD VSS RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN CLK CMP_EN
+ TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 CMPI CMPQ
XBIAS VDD VSS NBIAS NCAS PBIASI PBIASQ PCAS VLO VRF NDACI NDACQ bias_iq

* two RF pairs on the gates, so two couplings in parallel keep the single channel's divider
XCRF1 RFP RFN GP GN VRF VSS coupling
XCRF2 RFP RFN GP GN VRF VSS coupling
XCLOI LOIP LOIN LIP LIN VLO VSS coupling
XCLOQ LOQP LOQN LQP LQN VLO VSS coupling

XCORE VDD VSS GP GN LIP LIN LQP LQN IFIP IFIN IFQP IFQN NBIAS NCAS PBIASI PBIASQ PCAS mixer_iq
XLOOPI VDD VSS IFIP IFIN PBIASI PCAS cm_loop
XLOOPQ VDD VSS IFQP IFQN PBIASQ PCAS cm_loop

* the half-LSB cells are on exactly while the search runs
XDACI VDD VSS IFIP IFIN TI0 TI1 TI2 TI3 TI4 TI5 CMP_EN NDACI trim_dac
XDACQ VDD VSS IFQP IFQN TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 CMP_EN NDACQ trim_dac

* one clock gate for both comparators, so both decide on the same edge
XCKB CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_2
XCKG CLKB CMP_EN VSS VSS VDD VDD CK sky130_fd_sc_hd__and2_1
XCMPI VDD VSS IFIP IFIN CK CMPI comparator
XCMPQ VDD VSS IFQP IFQN CK CMPQ comparator
.ends schimix_iq

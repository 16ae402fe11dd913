* Schimix top level: bias, couplings, mixer core and its common-mode loop, trim DAC, comparator and its clock gate
.subckt schimix VDD VSS RFP RFN LOP LON IFP IFN CLK CMP_EN T0 T1 T2 T3 T4 T5 CMP
XBIAS VDD VSS NBIAS NCAS PBIAS PCAS VLO VRF NDAC bias
XCRF RFP RFN GP GN VRF VSS coupling
XCLO LOP LON LP LN VLO VSS coupling
XCORE VDD VSS GP GN LP LN IFP IFN NBIAS NCAS PBIAS PCAS mixer_core
XLOOP VDD VSS IFP IFN PBIAS PCAS cm_loop

* the half-LSB cell is on exactly while the search runs
XDAC VDD VSS IFP IFN T0 T1 T2 T3 T4 T5 CMP_EN NDAC trim_dac

* clock buffer and gate; CK stays low once CMP_EN falls, so no 10 MHz edge reaches the IF while mixing
XCKB CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_2
XCKG CLKB CMP_EN VSS VSS VDD VDD CK sky130_fd_sc_hd__and2_1
XCMP VDD VSS IFP IFN CK CMP comparator
.ends schimix

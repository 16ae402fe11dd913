* Two-channel SAR controller under d_cosim, with kit buffers on its outputs

.subckt sar_logic_iq VDD VSS CLK RSTN CMPI CMPQ TI0 TI1 TI2 TI3 TI4 TI5 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 CMP_EN DONE

* XSPICE bridges and d_cosim default to 1 ns delays, so each is set to 10 or 20 ps here.

* analog to logic, threshold at mid-supply
Ain [CLK RSTN CMPQ CMPI] [clk_d rstn_d cmpq_d cmpi_d] sar_iq_in
.model sar_iq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* controller, ports in the module's order with vectors MSB first, so channel 1 (Q) leads cmp and trim
* signoff replaces $ROOT and links the image into the run folder, since ngspice lowers the case of the path.
* A missing image is only a warning (mismatched co-simulator counts) and leaves every output low,
* so a bench must fail when DONE never rises.
Actrl [clk_d rstn_d cmpq_d cmpi_d]
+ [en_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d done_d] sar_ctrl_iq
.model sar_ctrl_iq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl_iq.vvp"] delay=10p)

* logic to analog
Aout [en_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d done_d]
+ [en_a tq5_a tq4_a tq3_a tq2_a tq1_a tq0_a ti5_a ti4_a ti3_a ti2_a ti1_a ti0_a done_a] sar_iq_out
.model sar_iq_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* output buffers, drive 2 for the DAC switch gates and the clock gate
Xbuf_en   en_a   VSS VSS VDD VDD CMP_EN sky130_fd_sc_hd__buf_2
Xbuf_ti5  ti5_a  VSS VSS VDD VDD TI5    sky130_fd_sc_hd__buf_2
Xbuf_ti4  ti4_a  VSS VSS VDD VDD TI4    sky130_fd_sc_hd__buf_2
Xbuf_ti3  ti3_a  VSS VSS VDD VDD TI3    sky130_fd_sc_hd__buf_2
Xbuf_ti2  ti2_a  VSS VSS VDD VDD TI2    sky130_fd_sc_hd__buf_2
Xbuf_ti1  ti1_a  VSS VSS VDD VDD TI1    sky130_fd_sc_hd__buf_2
Xbuf_ti0  ti0_a  VSS VSS VDD VDD TI0    sky130_fd_sc_hd__buf_2
Xbuf_tq5  tq5_a  VSS VSS VDD VDD TQ5    sky130_fd_sc_hd__buf_2
Xbuf_tq4  tq4_a  VSS VSS VDD VDD TQ4    sky130_fd_sc_hd__buf_2
Xbuf_tq3  tq3_a  VSS VSS VDD VDD TQ3    sky130_fd_sc_hd__buf_2
Xbuf_tq2  tq2_a  VSS VSS VDD VDD TQ2    sky130_fd_sc_hd__buf_2
Xbuf_tq1  tq1_a  VSS VSS VDD VDD TQ1    sky130_fd_sc_hd__buf_2
Xbuf_tq0  tq0_a  VSS VSS VDD VDD TQ0    sky130_fd_sc_hd__buf_2
Xbuf_done done_a VSS VSS VDD VDD DONE   sky130_fd_sc_hd__buf_2

.ends sar_logic_iq

* SAR controller under d_cosim, with kit buffers on its outputs

.subckt sar_logic VDD VSS CLK RSTN CMP T0 T1 T2 T3 T4 T5 CMP_EN DONE

* XSPICE bridges and d_cosim default to 1 ns delays, so each is set to 10 or 20 ps here.

* analog to logic, threshold at mid-supply
Ain [CLK RSTN CMP] [clk_d rstn_d cmp_d] sar_in
.model sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* controller, ports in the module's order with vectors MSB first
* signoff replaces $ROOT and links the image into the run folder, since ngspice lowers the case of the path.
* A missing image is only a warning (mismatched co-simulator counts) and leaves every output low,
* so a bench must fail when DONE never rises.
Actrl [clk_d rstn_d cmp_d] [en_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] sar_ctrl
.model sar_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"] delay=10p)

* logic to analog
Aout [en_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] [en_a t5_a t4_a t3_a t2_a t1_a t0_a done_a] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* output buffers, drive 2 for the DAC switch gates and the clock gate
Xbuf_en   en_a   VSS VSS VDD VDD CMP_EN sky130_fd_sc_hd__buf_2
Xbuf_t5   t5_a   VSS VSS VDD VDD T5     sky130_fd_sc_hd__buf_2
Xbuf_t4   t4_a   VSS VSS VDD VDD T4     sky130_fd_sc_hd__buf_2
Xbuf_t3   t3_a   VSS VSS VDD VDD T3     sky130_fd_sc_hd__buf_2
Xbuf_t2   t2_a   VSS VSS VDD VDD T2     sky130_fd_sc_hd__buf_2
Xbuf_t1   t1_a   VSS VSS VDD VDD T1     sky130_fd_sc_hd__buf_2
Xbuf_t0   t0_a   VSS VSS VDD VDD T0     sky130_fd_sc_hd__buf_2
Xbuf_done done_a VSS VSS VDD VDD DONE   sky130_fd_sc_hd__buf_2

.ends sar_logic

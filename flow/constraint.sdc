# SAR controller, 10 MHz

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set inputs [get_ports {rst_n cmp}]
set outputs [get_ports {cmp_en trim[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# The comparator decides on the rising edge and the registers sample on the falling
# one, so both inputs count from the rising edge, as do the DAC and the comparator enable.
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

current_design gw_trimctl

# test clock, 40 MHz
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input is held to the test clock, the synchronised and asynchronous ones too, so that a
# port added to the RTL is never left untimed.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 5 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 5 $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 $outputs

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

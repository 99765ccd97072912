# kavcol logic constraints

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Budget a fifth of the period outside each port. Rst_n is timed like the
# other inputs, so that its release gets recovery and removal checks.
set_input_delay -clock clk -max 20 [all_inputs -no_clocks]
set_input_delay -clock clk -min 2 [all_inputs -no_clocks]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

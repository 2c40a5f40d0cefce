# Calibration logic constraints
set period 1000.0
set port_budget [expr {0.2 * $period}]

# Clock from the bench
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# Drive and load at the analog boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp en pg}]
set_load 0.01 [all_outputs]

# Comparator decision
# The comparator is strobed on the falling edge, so its decision is launched there.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# Enable and power-good
# Both only reset the logic, and the release is synchronised by two flip-flops, so removal
# against clk means nothing and only recovery is bounded.
set_input_delay -clock clk -max $port_budget [get_ports {en pg}]
set_input_delay -clock clk -min 0.0 [get_ports {en pg}]
set_false_path -hold -from [get_ports {en pg}]

# Trim code and status to the analog blocks
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

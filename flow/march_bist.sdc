# March controller at the fast speed's cycle
current_design march_bist

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# The macro's Q is valid at most 6 ns after CLK and held until the next read's access.
set_input_delay -clock clk -max 6.0 [get_ports rdata*]
set_input_delay -clock clk -min 0.0 [get_ports rdata*]
set_input_delay -clock clk -max 2.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]

# The macro registers en, we, addr and wdata at the next CLK edge.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

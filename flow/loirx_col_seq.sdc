# ------------------------------------------------------------------------------
#  loirx_col_seq.sdc    Column sequencer constraints, 19.2 MHz
# ------------------------------------------------------------------------------

current_design loirx_col_seq

# Clock
create_clock -name clk -period 52.08 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Ports
set inputs [get_ports {rst_n start row[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min 1.0  $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

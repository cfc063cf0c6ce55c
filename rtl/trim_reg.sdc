source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
set outside [at_mean_arrival clk]
set inputs [get_ports {trim_write trim_data[*] trim_lock}]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs

# The power-on reset is timed as a clocked input, so that the timer checks its recovery and
# removal. It gets a quarter period, since the closed-tap flops recover at the falling edge.
set_input_delay {*}$outside -max 5 [get_ports reset_n]
set_input_delay {*}$outside -min 0 [get_ports reset_n]
set_output_delay {*}$outside -max 10 [get_ports {trim_code[*] trim_locked}]
set_output_delay {*}$outside -min 0 [get_ports {trim_code[*] trim_locked}]

# The selects drive the core's tap switches, not a register, and the closed-tap flops
# launch them on the falling edge, so their budget is a short bound on the path alone.
set_output_delay {*}$outside -max 4 [get_ports {select[*]}]
set_output_delay {*}$outside -min 0 [get_ports {select[*]}]

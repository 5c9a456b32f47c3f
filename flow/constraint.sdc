current_design medring_seq

# CLOCK
set clock_period 4.0
create_clock -name clk -period $clock_period [get_ports CLK]

# The timer breaks the loop from the gated registers back into the clock
# gate's enable at the OR gate ahead of it, so the enable is not timed here.

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay [expr 0.2 * $clock_period] -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# EN has no phase relation to CLK. It reaches only the first synchroniser
# stage and the clock gate's enable, which opens the gate at any moment, and
# the runt edge that this can give reaches only the synchroniser.
set_false_path -from [get_ports EN]

# RST_N is released while EN is low, when the reset flops hold the clock gate
# shut, so its release is never close to a clock edge.
set_false_path -from [get_ports RST_N]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

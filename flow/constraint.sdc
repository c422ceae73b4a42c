current_design wake_seq

# CLOCK
# The platform reads ABC's target period from this line, so the variable keeps its name.
set clk_period 16.026
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.004 [all_outputs] ;# input of sg13g2_buf_4, pF

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS CLEAR
# enable and rst_n fall and rise at any time, and the first two flops of the chain synchronise their
# release, so their paths into the clears, the clock gate and the outputs keep a one-period bound and no hold check.
set_input_delay 0 -clock clk [get_ports {enable rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {enable rst_n}]
set_false_path -hold -from [get_ports {enable rst_n}]

# OUTPUTS
# The switches take sleep_n, precharge and ready as levels, so a whole period after the clock edge is allowed.
set_output_delay 0 -clock clk [all_outputs]

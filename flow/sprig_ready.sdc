current_design sprig_ready

# clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# pen is latched within 10 ns of the rising edge and read at the falling edge, and dmax is held by pins
set_input_delay -clock clk -max 10 [get_ports {pen dmax[*]}]
set_input_delay -clock clk -min 0 [get_ports {pen dmax[*]}]
set_output_delay -clock clk -max 10 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]

# en is asynchronous to clk and its release reaches run through two flops, so its clear is only bounded in length
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

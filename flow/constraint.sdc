create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator
# cmp is decided after the strobe on the falling edge, within the comparator's 10 ns delay limit
set_input_delay -clock clk -clock_fall -max 10 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# asynchronous inputs
# these are synchronised inside, so their delay is bounded and no hold check applies
set_input_delay 0 -clock clk [get_ports {start rst_n track short_start upd_ack}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {start rst_n track short_start upd_ack}]
set_false_path -hold -from [get_ports {start rst_n track short_start upd_ack}]

# interval setting
# changed only while TRACK is low, when the counter it sets is held in reset
set_false_path -from [get_ports {interval[*]}]

# outputs
# the replica enables, sense selects and cmp_en must be steady 40 ns before the comparator strobe
# on the falling edge, and the other outputs keep the same budget
set_output_delay -clock clk -clock_fall -max 40 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]

# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set async_inputs [get_ports {pd object_any obj[*] win[*] share[*]}]
set decisions [get_ports {winner[*] passed[*] no_object}]
set registered [get_ports {code[*] cal_done cal_fail}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# The comparator and WTA decisions come through level_down, and pd from outside,
# with no clock of their own. They get a launch on clk only so that they can start
# a path, and a plain bound replaces the clocked check. Hold is not checked on them.
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The qualified decisions are combinational from those inputs and from cal_done,
# so they get the same bound in place of the clocked check.
set_output_delay 0 -clock clk $decisions
set_max_delay 10 -to $decisions
set_false_path -hold -to $decisions

# The code and the flags drive level_up and the analog blocks, which sample them
# no earlier than half a period later.
set_output_delay -max 250 -clock clk $registered
set_output_delay -min 0 -clock clk $registered

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

current_design cal_logic

# CLOCK
create_clock -name cal_clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ASYNCHRONOUS INPUTS
# enable clears the logic at once and is released through reset_sync, and bias_ok passes a two-stage
# synchroniser. Both are bounded at half a period, and their hold and removal checks are dropped
# because an edge next to cal_clk only moves the release or the start by one cycle.
set_input_delay -clock cal_clk -max 1000 [get_ports {enable bias_ok}]
set_input_delay -clock cal_clk -min 0 [get_ports {enable bias_ok}]
set_false_path -hold -from [get_ports {enable bias_ok}]

# COMPARATOR OUTPUTS
# The comparators fire on the falling edge of cal_clk (strobe) and hold their decision in an SR latch
# until the next strobe, so cmp_i and cmp_q are launched by the falling edge. 500 ns bounds the
# regeneration of a small input and leaves half of the low phase for the sampling registers.
set_input_delay -clock cal_clk -clock_fall -max 500 [get_ports {cmp_i cmp_q}]
set_input_delay -clock cal_clk -clock_fall -min 0 [get_ports {cmp_i cmp_q}]

# CODES AND STATUS
set_output_delay -clock cal_clk -max 1000 [get_ports {code_i[*] code_q[*] rnd cal_done}]
set_output_delay -clock cal_clk -min 0 [get_ports {code_i[*] code_q[*] rnd cal_done}]

# COMPARATOR STROBE
# strobe is decide gated by the low phase of cal_clk, so the path from the clock port is launched by
# the falling edge. Its output delays refer to that edge, because half a period counted from the
# rising edge would leave this path no time at all.
set_output_delay -clock cal_clk -clock_fall -max 500 [get_ports strobe]
set_output_delay -clock cal_clk -clock_fall -min 0 [get_ports strobe]

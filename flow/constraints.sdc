# bq_ctrl constraints, read by the flow and by its timing reports
current_design bq_ctrl

# Clocks
set ref_period 8.0
create_clock -name ref -period $ref_period [get_ports clk_ref]
# The MMD's shortest period is 13 I-clock periods at 1.84 GHz (7.07 ns), not the nominal 8 ns
create_clock -name mmd -period 7.0 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains cross only through bq_handshake and the Gray-coded edge count
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks mmd]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and status, 30% of the period each side
set register_inputs [get_ports {addr[*] wdata[*] we rst_n}]
set register_outputs [get_ports {rdata[*] ready lock cal_fail}]
set_input_delay -clock ref -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock ref -min 0.4 $register_inputs
set_output_delay -clock ref -max [expr {0.3 * $ref_period}] $register_outputs
set_output_delay -clock ref -min 0.0 $register_outputs

# Analog controls and the monitor's decisions, 20% of the period
set analog_inputs [get_ports {dec[*]}]
set analog_outputs [get_ports {bias_en band[*] icp[*] preset pt[*] trim_i[*] trim_q[*] trim_i2[*] trim_q2[*] pair2_on tap[*] swap}]
set_input_delay -clock ref -max [expr {0.2 * $ref_period}] $analog_inputs
set_input_delay -clock ref -min 0.4 $analog_inputs
set_output_delay -clock ref -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay -clock ref -min 0.0 $analog_outputs

# MMD ratio word: settled 6 I periods (3.26 ns at 1.84 GHz) after the clk_div edge, less the MMD register's set-up
# The mmd bench measures that set-up (row mmd_setup, at most 0.01 ns at slow). It read -0.004 ns at slow and 0.0007
# at tt on the schematic, within its 40 ps ladder of leads, so we take no credit for a negative figure and use 0.01 ns.
set_max_delay 3.25 -from [get_clocks mmd] -to [get_ports {ratio[*]}]

# Derate of the slack reports, kept in the repair too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

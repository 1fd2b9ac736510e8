# CLOCK
set clk_period 12.207
create_clock -name TCLK -period $clk_period [get_ports tclk]
set_clock_uncertainty -setup 0.1 [get_clocks TCLK]
set_clock_uncertainty -hold 0.05 [get_clocks TCLK]

# BOUNDARY
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# SYNCHRONISED INPUTS
# START and TRIP come from the replica's level shifters with no relation to TCLK,
# and each goes straight into the first stage of its two-stage synchroniser. No
# path from these ports has a capturing edge to meet, so none is timed.
set_false_path -from [get_ports {start trip}]

# RESET
# TRST_N reaches every register's reset pin without a synchroniser, so its release
# must meet recovery and removal. The tester releases it on the falling edge of
# TCLK, within 1 ns, which leaves about half a period each way.
set_input_delay -clock TCLK -max [expr {$clk_period / 2 + 1.0}] [get_ports trst_n]
set_input_delay -clock TCLK -min [expr {$clk_period / 2 - 1.0}] [get_ports trst_n]

# OUTPUTS
# COUNT and DONE are read by a slow tester once DONE has risen, when they no longer
# change. They must still settle within half a period, and the other half is left
# to the pads and the tester's strobe.
set_output_delay -clock TCLK -max [expr {$clk_period / 2}] [get_ports {count[*] done}]
set_output_delay -clock TCLK -min 0.0 [get_ports {count[*] done}]

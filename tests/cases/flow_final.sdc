###############################################################################
# Created by write_sdc
###############################################################################
current_design tarcol_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay [get_ports {start}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {start}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {busy}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {cmp4}]\
           [get_ports {conv}]] 2.0000
set_false_path -hold\
    -from [list [get_ports {cmp4}]\
           [get_ports {conv}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

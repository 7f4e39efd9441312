# ----------------------------------------------------------------------------
# constraint.sdc : timing constraints of the trim controller
# ----------------------------------------------------------------------------

set clk_period    10.0
set input_max     2.0
set input_min     0.5
set output_delay  2.0
set async_max     2.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs [get_ports {cmp4 conv}]
set host_inputs  [get_ports {rst_n start host_in* host_test host_rep host_trim* host_half load}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n is released by the host in step with clk and keeps its recovery and removal checks.
set_input_delay  -max $input_max -clock clk $host_inputs
set_input_delay  -min $input_min -clock clk $host_inputs
set_output_delay $output_delay   -clock clk [all_outputs]

# cmp4 and conv have no phase to clk, so only their wire to the first synchroniser flop is bounded, with no hold check.
set_input_delay  0.0 -clock clk $async_inputs
set_max_delay $async_max -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

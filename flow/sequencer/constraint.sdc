current_design sequencer

set period 39.0625

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 0 -clock clk [get_ports enable]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS ENABLE
# Enable is asynchronous to clk. Its release is retimed by the two-stage synchroniser, and the count
# holds until the second stage rises, so neither recovery nor removal has to be met within a cycle.
# A one-period bound keeps the reset net short without tying it to the clock tree.
set_max_delay $period -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BEARD controller constraints
source /opt/signoff/sdc.tcl

# Clock at 4 MHz
create_clock -name clk -period 250 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets from the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n start}]
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The comparator output is asynchronous to clk and enters only the two-flop synchroniser (sync[0]).
# It gets a zero input delay only to be clocked at all, its wire is bounded by a maximum delay, and
# its hold check is removed because no clock launches it.
set_input_delay {*}$outside 0 [get_ports comp]
set_max_delay 25 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]

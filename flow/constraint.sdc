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
set_input_delay {*}$outside -max 50 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The comparator output, the short detector and START are asynchronous to clk and enter only their
# two-flop synchronisers (sync[0], shorted_sync[0] and start_sync[0]). They get a zero input delay
# only to be clocked at all, their wires are bounded by a maximum delay, and their hold checks are
# removed because no clock launches them.
set_input_delay {*}$outside 0 [get_ports {comp shorted start}]
set_max_delay 25 -ignore_clock_latency -from [get_ports {comp shorted start}]
set_false_path -hold -from [get_ports {comp shorted start}]

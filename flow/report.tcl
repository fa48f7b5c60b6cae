# BEARD controller final timing at one corner
foreach name {BEARD_LIBERTY BEARD_ODB BEARD_SPEF BEARD_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    error "report: $name is unset or unreadable"
  }
}

# Load the routed block
read_liberty $::env(BEARD_LIBERTY)
read_db $::env(BEARD_ODB)
read_spef $::env(BEARD_SPEF)

# Constrain on the built tree
# The SPEF is read again after the SDC because set_load in the SDC leaves the earlier annotation stale.
set ::clock_tree_built 1
source $::env(BEARD_SDC)
read_spef $::env(BEARD_SPEF)

# Size of the block
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts "cells = $cells"
puts "core_area_um2 = [format %.1f $core_area]"

# Constraint check
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

# Worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
puts "== end electrical"

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

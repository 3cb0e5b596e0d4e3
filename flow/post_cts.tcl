source [file join [file dirname [info script]] code_clock.tcl]
estimate_parasitics -placement

set ::clock_tree_built 1
source $::env(EDESEL_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose

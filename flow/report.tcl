# worst slacks of the routed design at one Liberty corner, with its extracted parasitics and the
# committed SDC read after the tree; one corner a session, so that no clock latency mixes the two
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB_FILES FLOW_REPORT FLOW_SDC} {
    if {![info exists ::env($name)]} {
        error "report.tcl: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)
foreach file {6_final.odb 6_final.spef} {
    if {![file exists $results/$file]} {
        error "report.tcl: no $results/$file"
    }
}

read_db $results/6_final.odb
foreach library $::env(FLOW_LIB_FILES) {
    read_liberty $library
}
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

proc picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"

# worst path of every group
foreach {check delay} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] {
        set endpoint [get_full_name [get_property $path endpoint]]
        set clock [get_property [get_property $path endpoint_clock] full_name]
        puts $report "$check [picoseconds [$path slack]] $clock $endpoint"
    }
}

# every path is launched on the c2 edge at time zero, so its arrival is the clock-to-output
foreach path [find_timing_paths -path_delay max -to [get_ports {sel_data[*]}] -group_path_count 4 -endpoint_path_count 1] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report "clock_to_output [picoseconds [$path data_arrival_time]] $endpoint"
}

puts $report "end"
close $report

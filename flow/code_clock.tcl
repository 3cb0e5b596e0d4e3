# The registers behind sel_data and sel_edge take c2 from the root of its tree, ahead of the
# leaves. Their clock-to-output through the asynchronous-reset flip-flop, its inverter and the
# port buffer is about 140 ps at the slow corner, more than the 108 ps that one data period less
# the down-step uncertainty leaves, and the paths into them are short.
proc register_behind {net} {
    for {set depth 0} {$depth < 6} {incr depth} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            return {}
        }
        set cell [get_cells -of_objects $driver]
        if {[llength [get_pins -quiet -of_objects $cell -filter "name == CLK"]] == 1} {
            return $cell
        }
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return {}
        }
        set net [get_nets -of_objects $inputs]
    }
    return {}
}

set block [ord::get_db_block]
set tree_root [$block findNet clknet_0_clk_2g]
if {$tree_root eq "NULL"} {
    error "code_clock.tcl: no root net of the c2 tree"
}
set code_registers {}
foreach port [get_ports {sel_data[*] sel_edge[*]}] {
    set register [register_behind [get_nets [get_full_name $port]]]
    if {$register eq ""} {
        error "code_clock.tcl: no register behind [get_full_name $port]"
    }
    dict set code_registers [get_full_name $register] $register
}
dict for {name register} $code_registers {
    set clock_pin [[sta::sta_to_db_inst $register] findITerm CLK]
    $clock_pin disconnect
    $clock_pin connect $tree_root
}

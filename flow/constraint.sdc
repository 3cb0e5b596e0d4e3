current_design rx_core

# clocks
create_clock -name clk_2g -period 500 [get_ports clk_2g]

# clk_word is count[1] of the divider in clock_reset. Its generated clock is placed on the gate
# behind the divider's register, because one on the register's own output crashes the tree
# builder. That gate is the root that the floorplan adds once synthesis is done, and the divider's
# inverter before that.
# The resizer may clone the divider's register, so any copy of count[1] counts.
proc divider_gate {gate} {
    set divider_nets {}
    foreach pin [get_pins -quiet -of_objects [get_cells -quiet {clocks.count[1]*}] -filter "direction == output"] {
        lappend divider_nets [get_full_name [get_nets -of_objects $pin]]
    }
    if {[llength $divider_nets] == 0} {
        error "constraint.sdc: no register for count\[1\] of the divider"
    }
    for {set depth 0} {$depth < 2} {incr depth} {
        set input_nets {}
        foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
            lappend input_nets [get_full_name [get_nets -of_objects $pin]]
        }
        set input_nets [lsort -unique $input_nets]
        if {[llength $input_nets] != 1} {
            return 0
        }
        if {[lindex $input_nets 0] in $divider_nets} {
            return 1
        }
        set gate [get_cells -of_objects [get_pins -of_objects [get_nets [lindex $input_nets 0]] -filter "direction == output"]]
    }
    return 0
}

set word_gate [get_cells -quiet clk_word_root*]
if {[llength $word_gate] == 0} {
    set word_gate [get_cells -of_objects [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]]
}
if {[llength $word_gate] != 1 || ![divider_gate $word_gate]} {
    error "constraint.sdc: clk_word is not driven by a gate behind the divider"
}
create_generated_clock -name clk_word -source [get_ports clk_2g] -divide_by 4 \
    [get_pins -of_objects $word_gate -filter "direction == output"]

# a down step of the phase mux shortens one period by up to 16.66 ps
set_clock_uncertainty -setup 17 [get_clocks {clk_2g clk_word}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [all_inputs]
set_load 20 [get_ports {clk_2g din[*]}]
set_load 20 [all_outputs]

# port budgets count from the mean clock arrival at the registers, once the tree is built
source /opt/signoff/sdc.tcl
set c2_outside [at_mean_arrival clk_2g]
set word_outside [at_mean_arrival clk_word]

# demux words
set_input_delay {*}$c2_outside -max 350 [get_ports {din[*]}]
set_input_delay {*}$c2_outside -min 150 [get_ports {din[*]}]

# the phase-mux decoders take the Gray code through their own synchronisers, but it must settle
# within one data period after c2
set_output_delay {*}$c2_outside -max 375 [get_ports {sel_data[*] sel_edge[*]}]
set_output_delay {*}$c2_outside -min 0 [get_ports {sel_data[*] sel_edge[*]}]

# register bus and recovered word, 30 % of the word period outside on either side, which leaves
# the combinational read from paddr to prdata 40 %
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set word_outputs [get_ports {prdata[*] pready rx_data[*] rx_valid}]
set_input_delay {*}$word_outside -max 600 $bus_inputs
set_input_delay {*}$word_outside -min 0 $bus_inputs
set_output_delay {*}$word_outside -max 600 $word_outputs
set_output_delay {*}$word_outside -min 0 $word_outputs

# static codes to the analog trims
set level_outputs [get_ports {boost[*] cos[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*]}]
set_output_delay {*}$word_outside -max 0 $level_outputs
set_output_delay {*}$word_outside -min 0 $level_outputs

# rst_n reaches only the clear pins of the two reset synchronisers
set_input_delay -clock clk_2g 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The word handoff registers load on the c2 edge after clk_word rises (clock_reset), so a c2
# launch at a clk_word edge never reaches the word domain. Hold is checked against the next c2
# launch, because clk_word's tree starts behind the divider and reaches its registers well after c2
# reaches its own.
set_multicycle_path -hold -start 1 -from [get_clocks clk_2g] -to [get_clocks clk_word]

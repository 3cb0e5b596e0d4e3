# clk_word's tree starts at a gate of its own behind the divider's inverter. The tree builder
# clones clock inverters before it builds the trees and loses a generated clock placed on one, and
# it leaves a net without a tree where a buffer drives it or a port buffer loads it, so the gate
# is an and2 with both inputs tied, and dont-touch keeps the port buffer off its net.
set block [ord::get_db_block]
set word_net [$block findNet clk_word]
set drivers {}
foreach iterm [$word_net getITerms] {
    if {[$iterm isOutputSignal]} {
        lappend drivers $iterm
    }
}
if {[llength $drivers] != 1} {
    error "word_clock.tcl: clk_word has no single driver"
}
set inverter_output [lindex $drivers 0]

set root [odb::dbInst_create $block [[ord::get_db] findMaster AND2x2_ASAP7_75t_L] clk_word_root]
set inverted_net [odb::dbNet_create $block clk_word_inverted]
$inverter_output disconnect
$inverter_output connect $inverted_net
[$root findITerm A] connect $inverted_net
[$root findITerm B] connect $inverted_net
[$root findITerm Y] connect $word_net
set_dont_touch [get_cells clk_word_root]

source $::env(EDESEL_SDC)

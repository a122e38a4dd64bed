# RATIO BIT REGISTERS AHEAD OF THE TREE
# The fb tree takes about 0.8 ns at the slow corner, which leaves the four p registers too
# little of the 2.0 ns to the divider. Their clock pins move to the fb port net ahead of the
# root buffer. The paths into them lose that skew and keep about 0.7 ns.
set block [ord::get_db_block]
set fb_net [[$block findBTerm fb] getNet]
set ratio_registers [get_fanin -to [get_ports {p[*]}] -flat -startpoints_only -only_cells]
if {[llength $ratio_registers] != 4} {
    error "expected the four p registers, found [llength $ratio_registers]"
}
foreach cell $ratio_registers {
    set clock_pin [[sta::sta_to_db_inst $cell] findITerm CLK]
    $clock_pin disconnect
    $clock_pin connect $fb_net
}

# REPAIR AGAINST THE BUILT TREE
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

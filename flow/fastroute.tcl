source $::env(PLATFORM_DIR)/fastroute.tcl

# At the kit's 0.2 global routing left half the routed wire on met1 among the cell pins, and
# detailed routing began with 1330 violations. At 0.9 most of it moves to met3 and routing
# begins with 699.
set_global_routing_layer_adjustment met1 0.9

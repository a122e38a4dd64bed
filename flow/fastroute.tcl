set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# At the kit's 0.2 global routing left half the routed wire on met1 among the cell pins, and
# detailed routing began with 1330 violations. At 0.9 most of it moves to met3 and routing
# begins with 699.
set_global_routing_layer_adjustment met1 0.9

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

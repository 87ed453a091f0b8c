# ----------------------------------------------------------------------------
# fastroute.tcl -- global routing layers and capacity
# ----------------------------------------------------------------------------

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 and Metal3 also carry the pin access, so the global router gets less
# of them and lifts longer routes to Metal4 and Metal5, which stay lightly used.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

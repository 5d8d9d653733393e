# Metal2 reaches every cell pin, so global routing leaves half of it to the detailed router
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

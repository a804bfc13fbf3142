# Global routing layers

# Reserve half of each layer's tracks, and more on Metal2, which also reaches the cells' pins,
# so that detailed routing converges in a few passes
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

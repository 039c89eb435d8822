# Global routing layers

# Derate met1 and met2 harder than the platform's 0.2, because with that the
# detailed router's first pass left 2,700 violations, most of them met1 shorts.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Global routing layers of grest_array

# Most of met1 stays free for pin access. With the platform's 20% on every layer, global routing
# put most wires on met1 and met2, and detailed routing began with 11,600 violations in place of 6,500.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# hacklet global routing layers

# Take 70 % of M2 and 40 % of M3 from the global router, against the platform's 25 % on every layer,
# so that signal routes move up to M4 and M5 and leave M2 to the cells' pin access, where the detailed
# router met most of its end-of-line violations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
set_global_routing_layer_adjustment M2 0.7
set_global_routing_layer_adjustment M3 0.4
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

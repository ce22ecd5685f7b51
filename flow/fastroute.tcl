# Global routing on Metal2 to Metal5 with 30 % of each layer's capacity held back for the detailed
# router (the platform's 5 % left it three times as long).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

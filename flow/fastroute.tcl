# Global routing on Metal2 to Metal5 with 30 % of each layer's capacity held back for the detailed
# router; with the platform's 5 % and its tracks, routing took twice as long (flow/config.mk).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

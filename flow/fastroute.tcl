# Global routing: the platform's layer range with a layer adjustment of 0.3 (the platform
# uses 0.05): global routes that leave capacity spare give the detailed router less to
# repair.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

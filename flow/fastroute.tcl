# Global routing for the sequencer's flow, in place of the platform's fastroute.tcl: the global
# router's capacity is cut by 30% on Metal2 to Metal5 (the platform's file cuts 5%). With the tracks
# of flow/make_tracks.tcl this is the pairing that `signoff help closing` lists for ihp-sg13g2, where
# routing took a third of the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

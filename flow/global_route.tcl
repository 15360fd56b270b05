# M2 and M3 are held back so that the long wires go up to M4 and M5, and the M2 tracks
# around the cell pins are left to the pin stubs
set_global_routing_layer_adjustment M2 0.7
set_global_routing_layer_adjustment M3 0.5

[[guard_ring]]
name = "guard_ring_ptap"    # substrate ring around a 20 x 10 um box
ring = "ptap"
inner_w_um = 20.0
inner_h_um = 10.0

[[guard_ring]]
name = "guard_ring_ntap"    # n-well ring, 0.62 um wide as the mirror rings are
ring = "ntap"
inner_w_um = 12.0
inner_h_um = 8.0
width_um = 0.62

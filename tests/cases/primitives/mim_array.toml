[[mim_array]]
name = "mim_node"           # ring node load, 14.5 fF at cap_typ and about 17 fF with the array's own wiring
unit_w_um = 1.5
unit_l_um = 1.5
units = 4

[[mim_array]]
name = "mim_wide"           # rectangular units, 246 fF at cap_typ
unit_w_um = 5.0
unit_l_um = 4.0
units = 8

[[mim_array]]
name = "mim_node"           # ring node load, 17.4 fF at cap_typ
unit_w_um = 1.65
unit_l_um = 1.65
units = 4

[[mim_array]]
name = "mim_wide"           # rectangular units, 246 fF at cap_typ
unit_w_um = 5.0
unit_l_um = 4.0
units = 8
dummies = 4

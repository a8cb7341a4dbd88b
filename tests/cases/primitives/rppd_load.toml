[[rppd_load]]
name = "rppd_ring"          # ring load, 0.90 kohm per side
unit_w_um = 1.0
unit_l_um = 1.47
series = 2
parallel = 1

[[rppd_load]]
name = "rppd_buffer"        # buffer load, 1.38 kohm per side
unit_w_um = 1.0
squares = 2.415
series = 2
parallel = 1

[[rppd_load]]
name = "rppd_wide"          # 2 um units, 0.83 kohm per side
unit_w_um = 2.0
unit_l_um = 4.0
series = 3
parallel = 2
dummies = 4

[[tail_mirror]]
name = "tail_mirror_s"
id_out_ua = 50
l_um = 1.0
ic = 1.5
outputs = 4
units_out = 2
units_ref = 2

[[tail_mirror]]
name = "tail_mirror_t"      # main tail at mid tuning, Im = Itot / 2
id_out_ua = 190
l_um = 1.5
ic = 2.0
outputs = 4
units_out = 2
units_ref = 2

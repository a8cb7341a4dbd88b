[[tail_mirror]]
name = "no_dummies"
id_out_ua = 50
l_um = 1.0
ic = 1.5
outputs = 4
units_out = 2
units_ref = 2
dummies_per_end = 0

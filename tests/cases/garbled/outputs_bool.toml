[[tail_mirror]]
name = "bool_outputs"
id_out_ua = 50
l_um = 1.0
ic = 1.5
outputs = true
units_out = 2
units_ref = 2

[[tail_mirror]]
name = "bool_length"
id_out_ua = 50
l_um = true
ic = 1.5
outputs = 4
units_out = 2
units_ref = 2

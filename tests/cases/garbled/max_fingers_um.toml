# misspelt max_finger_um
[[tail_mirror]]
name = "misspelt_finger"
id_out_ua = 50
l_um = 1.0
ic = 1.5
max_fingers_um = 2.0
outputs = 4
units_out = 2
units_ref = 2

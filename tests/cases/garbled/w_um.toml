# widths follow from the sizing, so w_um is not a case key
[[tail_mirror]]
name = "typed_width"
id_out_ua = 50
l_um = 1.0
ic = 1.5
w_um = 20.0
outputs = 4
units_out = 2
units_ref = 2

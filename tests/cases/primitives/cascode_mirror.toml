# The VCO's V-to-I mirrors are sized at ss and -40 C (design/vco/sizing.csv). A stacked cascode would need
# about VGS + VDSAT, near 1.1 V there, from a 1.08 V supply, so both take the low-voltage bias branch.
[[cascode_mirror]]
name = "cascode_mirror_itot"    # Itot mirror, row itot_mirror
model = "sg13_lv_pmos"
bias = "lv_branch"
id_out_ua = 153
l_um = 3.2
ic = 40
l_cascode_um = 0.5
ic_cascode = 3
outputs = 2
units_out = 2
units_ref = 2
section = "mos_ss"
temp_c = -40

[[cascode_mirror]]
name = "cascode_mirror_ix"      # Ix mirror, row ix_mirror
bias = "lv_branch"
id_out_ua = 96.5
l_um = 10
ic = 40
l_cascode_um = 0.5
ic_cascode = 3
outputs = 2
units_out = 2
units_ref = 2
section = "mos_ss"
temp_c = -40

[[cascode_mirror]]
name = "cascode_mirror_s"       # small 1:2 mirror on the stacked diode
bias = "stacked_diode"
id_out_ua = 20
l_um = 2
ic = 2
l_cascode_um = 1
ic_cascode = 2
outputs = 2
units_out = 4
units_ref = 2

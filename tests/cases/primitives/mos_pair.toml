[[mos_pair]]
name = "mos_pair_vtoi"      # VCO V-to-I input, VCTRL 0.2 to 1.0 V on a gate
model = "sg13_lv_nmos"
id_ua = 10
l_um = 2.0
ic = 10.0                   # strong inversion keeps the input range wide
units = 2
section = "mos_ss"
temp_c = -40

[[mos_pair]]
name = "mos_pair_p25"       # ABAB row, D1 D2 D1 D2 D2 D1 D2 D1
model = "sg13_lv_pmos"
id_ua = 25
l_um = 1.0
ic = 1.0
units = 4
pattern = "ABAB"

[[mos_pair]]
name = "mos_pair_n40"       # short L, several fingers a unit, two dummies each end
model = "sg13_lv_nmos"
id_ua = 40
l_um = 0.5
ic = 3.0
units = 2
max_finger_um = 2.0
dummies_per_end = 2

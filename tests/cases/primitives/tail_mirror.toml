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

# VCO tails from design/vco/sizing.csv, sized at mos_ss and -40 C
[[tail_mirror]]
name = "tail_mirror_main"   # reference half a tail
id_out_ua = 128.5
l_um = 3.2
ic = 3.3
section = "mos_ss"
temp_c = -40
outputs = 4
units_out = 10
units_ref = 5
rows = 5

[[tail_mirror]]
name = "tail_mirror_latch"  # reference one eighth of a tail
id_out_ua = 177.5
l_um = 1.3
ic = 1.38
section = "mos_ss"
temp_c = -40
outputs = 4
units_out = 16
units_ref = 2
rows = 6

[[tail_mirror]]
name = "tail_mirror_buffer" # buffer tail, reference one eighth
id_out_ua = 225
l_um = 1.3
ic = 1.5
section = "mos_ss"
temp_c = -40
outputs = 1
units_out = 16
units_ref = 2
rows = 3

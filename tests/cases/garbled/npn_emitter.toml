# le_um is not the only emitter length the npn13G2 PCell draws
[[hbt_pair]]
name = "long_emitter"
nx = 1
le_um = 1.0

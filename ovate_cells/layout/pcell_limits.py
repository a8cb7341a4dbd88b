# What the SG13_dev PCells draw correctly. Imported by the sizing core and by
# the KLayout generators, so it must stay free of numpy and pya.

L_MIN_UM = 0.13
FINGER_MIN_UM = 0.3
GRID_UM = 0.01              # finger width and L

NPN_NX_MIN = 1
NPN_NX_MAX = 10
NPN_LE_UM = 0.9             # the only emitter the npn13G2 PCell draws
NPN_WE_UM = 0.07


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6

# What the SG13_dev PCells draw correctly. Imported by the sizing core and by
# the KLayout generators, so it must stay free of numpy and pya.

L_MIN_UM = 0.13
L_MAX_UM = 10.0            # longest L the model is fitted to
FINGER_MIN_UM = 0.3
FINGER_MAX_UM = 10.0       # widest finger the model is fitted to
GRID_UM = 0.01              # finger width and L

NPN_NX_MIN = 1
NPN_NX_MAX = 10
NPN_LE_UM = 0.9             # the only emitter the npn13G2 PCell draws
NPN_WE_UM = 0.07


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6

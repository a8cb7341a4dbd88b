# What the kit's SG13_dev PCells draw correctly and its models are fitted to. The sizing core, the case
# reader and the KLayout generators all read this table, so it must stay free of numpy and pya.

GRID_UM = 0.01              # finger width and L

_MOS = {"l_um": (0.13, 10.0), "finger_um": (0.3, 10.0)}

PCELL_LIMITS = {
    "sg13_lv_nmos": _MOS,
    "sg13_lv_pmos": _MOS,
    "npn13G2": {"nx": (1, 10), "le_um": (0.9, 0.9), "we_um": (0.07, 0.07)},
}

L_MIN_UM, L_MAX_UM = _MOS["l_um"]
FINGER_MIN_UM, FINGER_MAX_UM = _MOS["finger_um"]
NPN_NX_MIN, NPN_NX_MAX = PCELL_LIMITS["npn13G2"]["nx"]
NPN_LE_UM = PCELL_LIMITS["npn13G2"]["le_um"][0]     # the only emitter the PCell draws
NPN_WE_UM = PCELL_LIMITS["npn13G2"]["we_um"][0]


def on_grid(value_um):
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _range_problems(name, value, limits):
    low, high = limits
    if not _is_number(value):
        return [f"{name} = {value!r} is not a number of um"]
    if value < low - 1e-9:
        return [f"{name} = {value:g} um is under {low:g} um, which the PCell cannot draw"]
    if value > high + 1e-9:
        return [f"{name} = {value:g} um is over {high:g} um, where the model is not valid"]
    if not on_grid(value):
        return [f"{name} = {value:g} um is not a multiple of {GRID_UM * 1000:g} nm, which the PCell cannot draw"]
    return []


def _mos_limits(model):
    if model not in PCELL_LIMITS or "l_um" not in PCELL_LIMITS[model]:
        raise ValueError(f"model {model!r} is not a MOS that the PCells draw")
    return PCELL_LIMITS[model]


def length_problems(l_um, model="sg13_lv_nmos"):
    """What keeps a MOS of this L from being drawn, as sentences (empty if nothing)."""
    return _range_problems("L", l_um, _mos_limits(model)["l_um"])


def finger_problems(finger_um, model="sg13_lv_nmos"):
    """What keeps a MOS finger of this width from being drawn, as sentences (empty if nothing)."""
    return _range_problems("finger width", finger_um, _mos_limits(model)["finger_um"])


def npn_problems(nx, le_um=NPN_LE_UM, we_um=NPN_WE_UM):
    """What keeps an npn13G2 of this emitter count and size from being drawn, as sentences."""
    problems = []
    if isinstance(nx, bool) or not isinstance(nx, int) or not NPN_NX_MIN <= nx <= NPN_NX_MAX:
        problems.append(f"nx = {nx!r} is outside {NPN_NX_MIN} to {NPN_NX_MAX}, which the npn13G2 PCell draws")
    for name, value, fixed in (("le_um", le_um, NPN_LE_UM), ("we_um", we_um, NPN_WE_UM)):
        if not _is_number(value) or abs(value - fixed) > 1e-9:
            problems.append(f"{name} = {value!r}: the npn13G2 PCell draws only a {NPN_LE_UM:g} x {NPN_WE_UM:g} um emitter")
    return problems

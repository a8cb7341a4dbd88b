# KLayout scripts and .venv-hdl21 import this module too, so it must stay free of numpy, hdl21 and pya.
import os
from pathlib import Path

# KIT NAMES
KITS = {"ihp-sg13g2"}

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
HBT_SECTIONS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")
CAP_SECTIONS = ("cap_typ", "cap_bcs", "cap_wcs")


class KitError(ValueError):
    pass


def kit_root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': ovate-cells supports {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root})")
    return root


def ngspice_models(kit="ihp-sg13g2"):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit="ihp-sg13g2"):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def check_model(model):
    if model not in MOS_MODELS:
        raise KitError(f"unknown MOS model '{model}': known are {', '.join(MOS_MODELS)}")


def check_section(section):
    if section not in MOS_SECTIONS:
        raise KitError(f"unknown cornerMOSlv section '{section}': known are {', '.join(MOS_SECTIONS)}")


# PCELL LIMITS
GRID_UM = 0.01              # finger width and L

_MOS = {"l_um": (0.13, 10.0), "finger_um": (0.3, 10.0)}

PCELL_LIMITS = {
    "sg13_lv_nmos": _MOS,
    "sg13_lv_pmos": _MOS,
    "npn13G2": {"nx": (1, 10), "le_um": (0.9, 0.9), "we_um": (0.07, 0.07)},
    "rppd": {"w_um": (0.5, 1000.0), "l_um": (0.5, 1000.0)},
    "cap_cmim": {"w_um": (1.14, 1000.0), "l_um": (1.14, 1000.0)},
}

L_MIN_UM, L_MAX_UM = _MOS["l_um"]
FINGER_MIN_UM, FINGER_MAX_UM = _MOS["finger_um"]
NPN_NX_MIN, NPN_NX_MAX = PCELL_LIMITS["npn13G2"]["nx"]
NPN_LE_UM = PCELL_LIMITS["npn13G2"]["le_um"][0]     # the only emitter the PCell draws
NPN_WE_UM = PCELL_LIMITS["npn13G2"]["we_um"][0]
PASSIVE_GRID_UM = 0.005     # the layout grid, which rppd and cap_cmim snap to


def on_grid(value_um, grid_um=GRID_UM):
    return abs(value_um / grid_um - round(value_um / grid_um)) < 1e-6


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _range_problems(name, value, limits, grid_um=GRID_UM):
    low, high = limits
    if not _is_number(value):
        return [f"{name} = {value!r} is not a number of um"]
    if value < low - 1e-9:
        return [f"{name} = {value:g} um is under {low:g} um, which the PCell cannot draw"]
    if value > high + 1e-9:
        return [f"{name} = {value:g} um is over {high:g} um, where the model is not valid"]
    if not on_grid(value, grid_um):
        return [f"{name} = {value:g} um is not a multiple of {grid_um * 1000:g} nm, which the PCell cannot draw"]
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


def passive_problems(model, w_um, l_um):
    """What keeps an rppd or cap_cmim of this W and L from being drawn, as sentences."""
    if model not in ("rppd", "cap_cmim"):
        raise ValueError(f"model {model!r} is not a passive that the PCells draw")
    limits = PCELL_LIMITS[model]
    return (_range_problems(f"{model} W", w_um, limits["w_um"], PASSIVE_GRID_UM)
            + _range_problems(f"{model} L", l_um, limits["l_um"], PASSIVE_GRID_UM))

import os
from pathlib import Path

KITS = {"ihp-sg13g2"}

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
HBT_SECTIONS = ("hbt_typ", "hbt_bcs", "hbt_wcs")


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

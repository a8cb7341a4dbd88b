import math
import re
from dataclasses import dataclass
from functools import lru_cache

from .core import SizingError
from ..kit import KitError, check_model, ngspice_models

MOS_FILE = "sg13g2_moslv_mismatch.lib"
RESISTOR_FILE = "resistors_mod_mismatch.lib"

PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
MODEL_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*([^\s;]+)\s*(?:;.*)?$", re.MULTILINE)


@dataclass(frozen=True)
class MosMismatch:
    model: str
    avt_v_um: float            # sigma(VT) times sqrt(W L)
    abeta_um: float            # sigma(factuo) times sqrt(W L)
    dw_um: float               # sigma of the total width
    dl_um: float


@dataclass(frozen=True)
class ResistorMismatch:
    arsh_um: float             # sigma(dRsh/Rsh) times sqrt(W L)
    aw_um: float               # sigma(W) times sqrt(L), um^1.5
    al_um: float               # sigma(L) times sqrt(W), um^1.5


# FILE READING
def read_kit_file(name, kit):
    path = ngspice_models(kit) / name
    if not path.is_file():
        raise KitError(f"mismatch file {path} is missing")
    return path, _read(str(path), path.stat().st_mtime_ns)


@lru_cache(maxsize=8)
def _read(path, mtime):
    with open(path) as handle:
        return handle.read()


def number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{path}: {name} = '{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{path}: {name} = {text} is not a positive standard deviation")
    return value


def pick(path, found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{path} holds no {', '.join(missing)}")
    return [number(path, name, found[name]) for name in names]


def mos_mismatch(model, kit="ihp-sg13g2"):
    """Pelgrom coefficients of one LV MOS model, read from the kit's mismatch parameters."""
    check_model(model)
    path, text = read_kit_file(MOS_FILE, kit)
    prefix = "sg13g2_" + model.removeprefix("sg13_")
    found = {name.lower(): value for name, value in PARAM.findall(text)}
    delvto, factuo, dw, dl = pick(path, found, [f"{prefix}_{term}_mm" for term in ("delvto", "factuo", "dw", "dl")])

    # the kit scales delvto and factuo by 1/sqrt(m l w 1e12), so both already refer to um^2
    return MosMismatch(model, delvto, factuo, dw * 1e6, dl * 1e6)


def resistor_mismatch(kit="ihp-sg13g2"):
    """Local variation of rppd from its r3_cmc model card (smm_rsh in %um, smm_w and smm_l in um^1.5)."""
    path, text = read_kit_file(RESISTOR_FILE, kit)
    block = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise KitError(f"{path} holds no rppd subcircuit")
    body = block.group(1)
    if not re.search(r"^\+\s*sw_mman\s*=\s*1\b", body, re.MULTILINE):
        raise KitError(f"{path}: rppd does not switch on r3_cmc mismatch (sw_mman=1)")
    found = {name.lower(): value for name, value in MODEL_LINE.findall(body)}
    rsh_percent, aw, al = pick(path, found, ["smm_rsh", "smm_w", "smm_l"])
    return ResistorMismatch(rsh_percent / 100.0, aw, al)


# INPUT CHECKS
def check_geometry(w_um, l_um):
    if not (w_um > 0 and l_um > 0):
        raise SizingError(f"W = {w_um} um and L = {l_um} um must both be positive")


def check_gm_over_id(gm_over_id):
    if not gm_over_id > 0:
        raise SizingError(f"gm/ID = {gm_over_id} 1/V must be positive")


# MOS RELATIONS
def sigma_vt(model, w_um, l_um, kit="ihp-sg13g2"):
    """1-sigma threshold offset of one device (V), w_um the total width of all fingers."""
    check_model(model)
    check_geometry(w_um, l_um)
    return mos_mismatch(model, kit).avt_v_um / math.sqrt(w_um * l_um)


def sigma_beta(model, w_um, l_um, kit="ihp-sg13g2"):
    """1-sigma relative current-factor error of one device."""
    check_model(model)
    check_geometry(w_um, l_um)
    coefficients = mos_mismatch(model, kit)

    # nmos at W = 10 um, L = 1 um: dL/L 0.20 %, factuo 0.16 %, dW/W 0.04 %
    return math.sqrt(coefficients.abeta_um ** 2 / (w_um * l_um)
                     + (coefficients.dw_um / w_um) ** 2
                     + (coefficients.dl_um / l_um) ** 2)


def device_current_sigma(model, gm_over_id, w_um, l_um, kit="ihp-sg13g2"):
    """sigma(dI/I) of one device biased at a given gm/ID (1/V)."""
    check_model(model)
    check_gm_over_id(gm_over_id)
    return math.hypot(gm_over_id * sigma_vt(model, w_um, l_um, kit), sigma_beta(model, w_um, l_um, kit))


def mirror_sigma(model, gm_over_id, w_ref_um, w_out_um, l_um, kit="ihp-sg13g2"):
    """sigma(Iout/Iref - 1) of a mirror whose two devices share L and gm/ID."""
    check_model(model)
    check_gm_over_id(gm_over_id)
    return math.hypot(device_current_sigma(model, gm_over_id, w_ref_um, l_um, kit),
                      device_current_sigma(model, gm_over_id, w_out_um, l_um, kit))


def pair_sigma_v(model, gm_over_id, w_um, l_um, kit="ihp-sg13g2"):
    """Input-referred 1-sigma offset (V) of a differential pair of two equal devices."""
    check_model(model)
    check_gm_over_id(gm_over_id)
    return math.sqrt(2.0) * math.hypot(sigma_vt(model, w_um, l_um, kit),
                                       sigma_beta(model, w_um, l_um, kit) / gm_over_id)


# RESISTOR RELATION
def resistor_sigma(w_um, l_um, kit="ihp-sg13g2"):
    """sigma(dR/R) of one straight rppd resistor (no bends) of drawn width and length."""
    check_geometry(w_um, l_um)
    coefficients = resistor_mismatch(kit)

    # r3_cmc with sw_mman=1 draws rsh by 1/sqrt(W L), W by 1/sqrt(L) and L by 1/sqrt(W)
    # (r3_cmc.va). Only the body varies, not the contact heads (rzspec), so short
    # resistors come out pessimistic, by about 1.5 times at W = L = 0.5 um.
    return math.sqrt(coefficients.arsh_um ** 2 / (w_um * l_um)
                     + (coefficients.aw_um / (w_um * math.sqrt(l_um))) ** 2
                     + (coefficients.al_um / (l_um * math.sqrt(w_um))) ** 2)

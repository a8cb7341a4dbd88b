import re
from dataclasses import dataclass

from ..kit import CAP_SECTIONS, PASSIVE_GRID_UM, RES_SECTIONS, KitError, ngspice_models
from .core import SizingError
from .mismatch import PARAM, check_geometry, number, pick, read_kit_file

CAP_CORNERS = "cornerCAP.lib"
RES_CORNERS = "cornerRES.lib"
CAP_FILE = "capacitors_mod.lib"
RES_FILE = "resistors_mod.lib"

SECTION = r"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\b"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([^\s;]+)")


@dataclass(frozen=True)
class CmimFigures:
    carea_f_um2: float          # CJ, from the corner section
    cjsw_f_um: float


@dataclass(frozen=True)
class RppdFigures:
    rsh_ohm: float              # per square, from the corner section
    width_offset_um: float      # weff in the subcircuit plus xw in r3_cmc, both added
    end_ohm_um: float           # rzspec, the end resistance times the drawn width
    ends: int                   # contacted ends that take rc


# FILE READING
def _kit_file(name, kit):
    path = ngspice_models(kit) / name
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    return read_kit_file(name, kit)


def _product(path, name, text):
    """A value written as a product of plain numbers, the way the corner sections scale theirs (0.9*1.5E-15)."""
    value = 1.0
    for factor in text.split("*"):
        value *= number(path, name, factor)
    return value


def _section_param(corners, sections, section, name, kit):
    if section not in sections:
        raise KitError(f"unknown {corners} section '{section}': known are {', '.join(sections)}")
    path, text = _kit_file(corners, kit)
    block = re.search(SECTION.format(name=section), text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise KitError(f"{path} holds no section {section}")
    found = {key.lower(): value for key, value in PARAM.findall(block.group(1))}
    if name not in found:
        raise KitError(f"{path}: section {section} sets no {name}")
    return _product(path, name, found[name])


def _assignments(text):
    """name = value pairs of a SPICE block, comments dropped, the first of each name kept."""
    found = {}
    for line in text.splitlines():
        line = line.split(";")[0]
        if line.lstrip().startswith("*"):
            continue
        for name, value in ASSIGNMENT.findall(line):
            found.setdefault(name.lower(), value)
    return found


def _require(path, found, name, expected):
    if found.get(name, "").lower() != expected:
        raise KitError(f"{path}: {name} = {found.get(name)!r}, where the hand formula expects {expected}")


# MIM
def cmim_figures(section="cap_typ", kit="ihp-sg13g2"):
    carea = _section_param(CAP_CORNERS, CAP_SECTIONS, section, "cap_carea", kit)
    path, text = _kit_file(CAP_FILE, kit)
    model = re.search(r"^\.model\s+cmim_core\s+c\s*\((.*?)\)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if model is None:
        raise KitError(f"{path} holds no cmim_core model")
    found = _assignments(model.group(1))
    _require(path, found, "cj", "cap_carea")
    (cjsw,) = pick(path, found, ["cjsw"])
    return CmimFigures(carea, cjsw)


def cmim_capacitance(w_um, l_um, section="cap_typ", kit="ihp-sg13g2"):
    """Capacitance (F) of one cap_cmim of drawn W and L, area and sidewall terms."""
    check_geometry(w_um, l_um)
    figures = cmim_figures(section, kit)

    # cap_cmim passes l/sf and w/sf with scale=1, so CJ and CJSW act per um^2 and per um
    return figures.carea_f_um2 * w_um * l_um + figures.cjsw_f_um * 2 * (w_um + l_um)


# RPPD
def rppd_figures(section="res_typ", kit="ihp-sg13g2"):
    rsh = _section_param(RES_CORNERS, RES_SECTIONS, section, "rsh_rppd", kit)
    path, text = _kit_file(RES_FILE, kit)
    block = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise KitError(f"{path} holds no rppd subcircuit")
    subcircuit, _, card = block.group(1).partition(".model res_rppd")
    if not card:
        raise KitError(f"{path}: rppd holds no res_rppd model card")
    instance = _assignments(subcircuit)
    model = _assignments(card)

    _require(path, model, "rsh", "rsh_rppd")
    _require(path, model, "rc", "rz")
    _require(path, instance, "postsim", "0")
    _require(path, instance, "rz", "rzspec/w-(postsim>0)*rqrc/w")
    weff = re.fullmatch(r"w\+(\S+)", instance.get("weff", ""))
    if weff is None:
        raise KitError(f"{path}: rppd weff = {instance.get('weff')!r} is not w plus an offset")
    offset = number(path, "weff offset", weff.group(1)) * 1e6
    xw, rzspec = pick(path, {**model, **instance}, ["xw", "rzspec"])
    ends = 0
    for end in ("c1", "c2"):
        if instance.get(end, "1") != "1":
            raise KitError(f"{path}: rppd {end} = {instance[end]}, where the hand formula expects 1 or none")
        ends += end in instance

    # r3_cmc adds xw to the W it is given, which is already weff
    return RppdFigures(rsh, offset + xw, rzspec * 1e6, ends)


def rppd_resistance(w_um, l_um, section="res_typ", kit="ihp-sg13g2"):
    """Resistance (ohm) of one straight rppd (b = 0) of drawn W and L, body and contacted ends."""
    check_geometry(w_um, l_um)
    figures = rppd_figures(section, kit)
    squares = l_um / (w_um + figures.width_offset_um)
    return figures.rsh_ohm * squares + figures.ends * figures.end_ohm_um / w_um


def rppd_length(w_um, ohm, section="res_typ", kit="ihp-sg13g2"):
    """Drawn L (um) of one straight rppd of width w_um for a resistance, on the layout grid."""
    check_geometry(w_um, 1.0)
    figures = rppd_figures(section, kit)
    body = ohm - figures.ends * figures.end_ohm_um / w_um
    if not body > 0:
        raise SizingError(f"{ohm:g} ohm is under the {ohm - body:.0f} ohm of an rppd's ends at W = {w_um} um")
    l_um = round(body * (w_um + figures.width_offset_um) / figures.rsh_ohm / PASSIVE_GRID_UM) * PASSIVE_GRID_UM
    return round(l_um, 6)

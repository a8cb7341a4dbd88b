import re
from functools import lru_cache

from ..kit import KitError, check_model, check_section, ngspice_models

EPSILON_0 = 8.8541878128e-12
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _kit_name(model):
    return model.replace("sg13_", "sg13g2_")


def oxide_thickness(model, section="mos_tt", kit="ihp-sg13g2"):
    """toxo (m) and epsroxo of the model card, with the corner section's toxo factor applied."""
    check_model(model)
    check_section(section)
    folder = ngspice_models(kit)
    parameters = folder / "sg13g2_moslv_parm.lib"
    corners = folder / "cornerMOSlv.lib"
    for path in (parameters, corners):
        if not path.is_file():
            raise KitError(f"{path} is missing")
    return _parse(model, section, str(parameters), parameters.stat().st_mtime_ns, str(corners),
                  corners.stat().st_mtime_ns)


@lru_cache(maxsize=32)
def _parse(model, section, parameters, parameters_mtime, corners, corners_mtime):
    name = _kit_name(model)
    with open(parameters) as handle:
        text = handle.read()
    card = re.search(rf"^\.model\s+{name}_psp\s+psp103va\b(.*?)(?=^\.model|\Z)", text, re.M | re.S)
    if card is None:
        raise KitError(f"{parameters}: no model card {name}_psp")
    thickness = re.search(rf"\btoxo\s*=\s*'{NUMBER}\s*\*\s*{name}_toxo'", card.group(1))
    permittivity = re.search(rf"\bepsroxo\s*=\s*{NUMBER}", card.group(1))
    if thickness is None or permittivity is None:
        raise KitError(f"{parameters}: toxo or epsroxo of {name}_psp is not in the expected form")

    with open(corners) as handle:
        block = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", handle.read(), re.M | re.S | re.I)
    if block is None:
        raise KitError(f"{corners}: no section {section}")
    factor = re.search(rf"^\s*\.param\s+{name}_toxo\s*=\s*{NUMBER}\s*$", block.group(1), re.M)
    if factor is None:
        raise KitError(f"{corners}: section {section} sets no {name}_toxo")
    return float(thickness.group(1)) * float(factor.group(1)), float(permittivity.group(1))


def oxide_capacitance(model, section="mos_tt", kit="ihp-sg13g2"):
    """Cox in F/m2."""
    thickness, permittivity = oxide_thickness(model, section, kit)
    return permittivity * EPSILON_0 / thickness

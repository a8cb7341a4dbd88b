from ...kit import MOS_MODELS, MOS_SECTIONS, finger_problems, length_problems
from ...sizing import SizingError, size_mos
from ...sizing.core import check_temperature
from ..common import CaseError, check_keys, choice, number, problems_to_error, whole
from .layout import PATTERNS, PORTS, arrangement

GENERATOR = "hdl21"
KEYS = {"model", "id_ua", "l_um", "ic", "units"}
OPTIONAL = {"max_finger_um", "dummies_per_end", "pattern", "section", "temp_c"}


def temperature(case):
    value = case.get("temp_c", 27.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"temp_c = {value!r} must be a temperature in C")
    try:
        check_temperature(value)
    except SizingError as error:
        raise CaseError(f"temp_c: {error}") from error
    return float(value)


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    model = choice(case, "model", list(MOS_MODELS))
    section = choice(case, "section", list(MOS_SECTIONS), default="mos_tt")
    temp_c = temperature(case)
    id_a = number(case, "id_ua") / 1e6
    l_um = number(case, "l_um")
    ic = number(case, "ic")
    units = whole(case, "units", 2)
    dummies = whole({"dummies_per_end": 1, **case}, "dummies_per_end", 1)
    pattern = choice(case, "pattern", PATTERNS, default="ABBA")
    try:
        row = arrangement(units, dummies, pattern)
    except ValueError as error:
        raise CaseError(str(error)) from error
    problems_to_error([f"l_um: {problem}" for problem in length_problems(l_um, model)])
    sizing = {}
    if "max_finger_um" in case:
        finger = number(case, "max_finger_um")
        problems_to_error([f"max_finger_um: {problem}" for problem in finger_problems(finger, model)])
        sizing["max_finger_um"] = finger

    # every unit carries an equal share of its side's current
    try:
        unit = size_mos(id_a / units, l_um, ic, model=model, section=section, temp_c=temp_c, **sizing)
    except SizingError as error:
        raise CaseError(f"id_ua, l_um, ic and units give a unit that cannot be drawn: {error}") from error

    return {
        "cell": case["name"],
        "kind": "mos_pair",
        "model": model,
        "section": section,
        "temp_c": temp_c,
        "l_um": unit.l_um,
        "w_unit_um": unit.w_um,
        "ng_unit": unit.ng,
        "w_finger_um": unit.w_finger_um,
        "units": units,
        "w_side_um": round(unit.w_um * units, 6),
        "dummies_per_end": dummies,
        "pattern": pattern,
        "row": row,
        "ports": PORTS,
        "id_a": id_a,
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "n": unit.n,
        "i0_a": unit.i0_a,
    }

from ...kit import MOS_SECTIONS
from ...sizing import size_mos
from ...sizing.core import TEMP_MAX_C, TEMP_MIN_C
from ..common import CaseError, check_keys, choice, number, whole
from .layout import DUMMY, placement

GENERATOR = "hdl21"
KEYS = {"id_out_ua", "l_um", "ic", "outputs", "units_out", "units_ref"}
OPTIONAL = {"max_finger_um", "dummies_per_end", "rows", "section", "temp_c"}


def temperature(case):
    value = case.get("temp_c", 27.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not TEMP_MIN_C <= value <= TEMP_MAX_C:
        raise CaseError(f"temp_c = {value!r} must be a temperature from {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
    return float(value)


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    outputs = whole(case, "outputs", 1)
    rows = whole({"rows": 1, **case}, "rows", 1)

    # A single row mirrors its right half, so it needs even counts. An array
    # maps every slot through its centre and gives an odd count the centre.
    if rows == 1:
        units_out = whole(case, "units_out", 2, even=True)
        units_ref = whole(case, "units_ref", 2, even=True)
    else:
        units_out = whole(case, "units_out", 1)
        units_ref = whole(case, "units_ref", 1)
    dummies = whole({"dummies_per_end": 1, **case}, "dummies_per_end", 1)
    units = {"IREF": units_ref}
    units.update({f"OUT{k}": units_out for k in range(1, outputs + 1)})
    try:
        slots = placement(units, rows, dummies)
    except ValueError as error:
        raise CaseError(f"units_out = {units_out}, units_ref = {units_ref}, rows = {rows}: {error}") from error

    sizing = {"section": choice(case, "section", MOS_SECTIONS, default="mos_tt"), "temp_c": temperature(case)}
    if "max_finger_um" in case:
        sizing["max_finger_um"] = number(case, "max_finger_um")

    # each unit carries an equal share of its device's current
    unit = size_mos(number(case, "id_out_ua") * 1e-6 / units_out, number(case, "l_um"), number(case, "ic"),
                    **sizing)
    return {
        "cell": case["name"],
        "kind": "tail_mirror",
        "model": unit.model,
        "section": unit.section,
        "temp_c": unit.temp_c,
        "l_um": unit.l_um,
        "w_unit_um": unit.w_um,
        "ng_unit": unit.ng,
        "units": units,
        "rows": rows,
        "dummies_per_end": dummies,
        "dummies": sum(row.count(DUMMY) for row in slots),
        "ports": ["IREF"] + [f"OUT{k}" for k in range(1, outputs + 1)] + ["VSS"],
        "id_out_a": unit.id_a * units_out,
        "id_ref_a": unit.id_a * units_ref,
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "n": unit.n,
        "i0_a": unit.i0_a,
    }

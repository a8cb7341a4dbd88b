from ...sizing import size_mos
from ..common import check_keys, number, whole

GENERATOR = "hdl21"
KEYS = {"id_out_ua", "l_um", "ic", "outputs", "units_out", "units_ref"}
OPTIONAL = {"max_finger_um", "dummies_per_end"}


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    outputs = whole(case, "outputs", 1)
    units_out = whole(case, "units_out", 2, even=True)
    units_ref = whole(case, "units_ref", 2, even=True)
    dummies = whole({"dummies_per_end": 1, **case}, "dummies_per_end", 1)
    sizing = {"max_finger_um": number(case, "max_finger_um")} if "max_finger_um" in case else {}

    # each unit carries an equal share of its device's current
    unit = size_mos(number(case, "id_out_ua") * 1e-6 / units_out, number(case, "l_um"), number(case, "ic"),
                    **sizing)
    units = {"IREF": units_ref}
    units.update({f"OUT{k}": units_out for k in range(1, outputs + 1)})
    return {
        "cell": case["name"],
        "kind": "tail_mirror",
        "model": unit.model,
        "l_um": unit.l_um,
        "w_unit_um": unit.w_um,
        "ng_unit": unit.ng,
        "units": units,
        "dummies_per_end": dummies,
        "ports": ["IREF"] + [f"OUT{k}" for k in range(1, outputs + 1)] + ["VSS"],
        "id_out_a": unit.id_a * units_out,
        "id_ref_a": unit.id_a * units_ref,
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "n": unit.n,
        "i0_a": unit.i0_a,
    }

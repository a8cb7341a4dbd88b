import math

from ...kit import MOS_MODELS, MOS_SECTIONS, length_problems
from ...sizing import SizingError, size_mos, thermal_voltage
from ...sizing.core import IC_MAX, TEMP_MAX_C, TEMP_MIN_C, redraw
from ..common import CaseError, check_keys, choice, number, whole

GENERATOR = "hdl21"
KEYS = {"bias", "id_out_ua", "l_um", "ic", "l_cascode_um", "ic_cascode", "outputs", "units_out", "units_ref"}
OPTIONAL = {"model", "section", "temp_c", "id_bias_ua", "max_finger_um", "dummies_per_end"}
BIASES = ("stacked_diode", "lv_branch")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
CORNERS = (("mos_tt", 27.0), ("mos_ss", -40.0), ("mos_ff", 85.0))     # signoff's primitive corners


# EKV RELATIONS
def channel_potential(ic):
    """(VP - VS) / UT at an inversion coefficient, the inverse of IC = ln(1 + exp(v / 2))^2."""
    return 2 * math.log(math.expm1(math.sqrt(ic)))


def inversion_coefficient(potential):
    return math.log1p(math.exp(potential / 2)) ** 2


def gate_source_estimate(size):
    """|VGS| of a sized device with its source on the bulk, VT0 taken from the table's off current."""
    ut = thermal_voltage(size.temp_c)
    threshold = -size.n * ut * channel_potential(size.tech.ioff_a_sq / size.i0_a)
    return threshold + size.n * ut * channel_potential(size.ic)


def lowest_output(unit, cascode, diode=None):
    """Estimated |VOUT| that keeps the cascode saturated, the largest over the corners and the sizing point."""
    estimates = []
    for section, temp_c in ((unit.section, unit.temp_c), *CORNERS):
        mirror, upper = redraw(unit, temp_c, section), redraw(cascode, temp_c, section)
        if diode is None:
            source = gate_source_estimate(mirror)
        else:
            bias = redraw(diode, temp_c, section)
            source = thermal_voltage(temp_c) * (channel_potential(bias.ic) - channel_potential(upper.ic))
        estimates.append(source + upper.vdsat_v)
    return round(max(estimates), 3)


# CHECKS
def temperature(case):
    value = case.get("temp_c", 27.0)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not TEMP_MIN_C <= value <= TEMP_MAX_C:
        raise CaseError(f"temp_c = {value!r} must be a temperature from {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
    return float(value)


def sized(device, keys, id_a, l_um, ic, **sizing):
    try:
        return size_mos(id_a, l_um, ic, **sizing)
    except SizingError as error:
        raise CaseError(f"the {device} ({keys}) cannot be sized: {error}") from error


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    bias = choice(case, "bias", BIASES)
    model = choice(case, "model", tuple(MOS_MODELS), default="sg13_lv_nmos")
    section = choice(case, "section", MOS_SECTIONS, default="mos_tt")
    temp_c = temperature(case)
    outputs = whole(case, "outputs", 1)
    units_out = whole(case, "units_out", 2, even=True)
    units_ref = whole(case, "units_ref", 2, even=True)
    dummies = whole({"dummies_per_end": 1, **case}, "dummies_per_end", 1)
    id_out_a = number(case, "id_out_ua") * 1e-6
    ic, ic_cascode = number(case, "ic"), number(case, "ic_cascode")
    for key in ("l_um", "l_cascode_um"):
        problems = length_problems(number(case, key), model)
        if problems:
            raise CaseError(f"{key}: {'; '.join(problems)}")
    if "id_bias_ua" in case and bias != "lv_branch":
        raise CaseError(f"id_bias_ua sets the lv_branch bias current and has no use with bias = {bias}")
    sizing = {"model": model, "section": section, "temp_c": temp_c}
    if "max_finger_um" in case:
        sizing["max_finger_um"] = number(case, "max_finger_um")

    # mirror and cascode units carry the same current
    id_unit_a = id_out_a / units_out
    unit = sized("mirror unit", "id_out_ua, l_um, ic", id_unit_a, case["l_um"], ic, **sizing)
    cascode = sized("cascode unit", "id_out_ua, l_cascode_um, ic_cascode", id_unit_a, case["l_cascode_um"],
                    ic_cascode, **sizing)

    outs = [f"OUT{k}" for k in range(1, outputs + 1)]
    rail = RAILS[MOS_MODELS[model]]
    params = {
        "cell": case["name"],
        "kind": "cascode_mirror",
        "model": model,
        "rail": rail,
        "bias": bias,
        "section": section,
        "temp_c": temp_c,
        "l_um": unit.l_um,
        "w_unit_um": unit.w_um,
        "ng_unit": unit.ng,
        "l_cascode_um": cascode.l_um,
        "w_cascode_um": cascode.w_um,
        "ng_cascode": cascode.ng,
        "units": {"IREF": units_ref, **{out: units_out for out in outs}},
        "dummies_per_end": dummies,
        "id_out_a": round(unit.id_a * units_out, 12),
        "id_ref_a": round(unit.id_a * units_ref, 12),
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "ic_cascode": round(cascode.ic, 4),
        "gm_over_id_cascode": round(cascode.gm_over_id, 3),
    }

    if bias == "stacked_diode":
        params["ports"] = ["IREF", *outs, rail]
        params["vout_min_v"] = lowest_output(unit, cascode)
        return params

    # lv_branch rule: the diode takes the cascode's L (same VT0 and n) and the IC that makes its VGS equal the
    # cascode's VGS over a source at the mirror unit's vdsat(), v(IC_bias) = v(IC_cascode) + vdsat / UT with the
    # EKV channel potential v(IC) = 2 ln(exp(sqrt(IC)) - 1)
    vds_v = unit.vdsat_v
    ic_bias = inversion_coefficient(channel_potential(cascode.ic) + vds_v / thermal_voltage(temp_c))
    if ic_bias > IC_MAX:
        raise CaseError(f"bias = lv_branch needs its diode at IC {ic_bias:.0f}, over the sizing limit of "
                        f"{IC_MAX:g}; lower ic_cascode (now {ic_cascode:g}) or ic")
    id_bias_a = number(case, "id_bias_ua") * 1e-6 if "id_bias_ua" in case else id_unit_a
    diode = sized("bias diode", "id_bias_ua, l_cascode_um", id_bias_a, cascode.l_um, ic_bias, **sizing)
    params.update({
        "ports": ["IREF", "ICASC", *outs, rail],
        "id_bias_a": diode.id_a,
        "w_bias_um": diode.w_um,
        "ng_bias": diode.ng,
        "ic_bias": round(diode.ic, 4),
        "vds_unit_v": round(vds_v, 4),
        "vout_min_v": lowest_output(unit, cascode, diode),
    })
    return params

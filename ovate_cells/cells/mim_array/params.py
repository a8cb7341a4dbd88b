from ...kit import passive_problems
from ..common import CaseError, check_keys, number, problems_to_error, whole
from .layout import DUMMY, ROWS, arrangement

GENERATOR = "hdl21"
FRONT_END = False          # Metal5 and above only, so LU.b has nothing to read
KEYS = {"unit_w_um", "unit_l_um", "units"}
OPTIONAL = set()
UNIT_AREA_UM2 = (1.3, 5625.0)   # one MIM device, MIM.f and MIM.g


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    w_um = number(case, "unit_w_um")
    l_um = number(case, "unit_l_um")
    problems_to_error(passive_problems("cap_cmim", w_um, l_um))
    low, high = UNIT_AREA_UM2
    if not low - 1e-9 <= w_um * l_um <= high + 1e-9:
        raise CaseError(f"unit {w_um:g} x {l_um:g} um = {w_um * l_um:.6g} um2 is outside the {low:g} to {high:g} um2 "
                        f"that one MIM device may cover (MIM.f, MIM.g)")
    units = whole(case, "units", ROWS, even=True)

    # the dummies are the ring around the active block
    dummies = sum(row.count(DUMMY) for row in arrangement(units, ROWS))
    return {
        "cell": case["name"],
        "kind": "mim_array",
        "model": "cap_cmim",
        "unit_w_um": w_um,
        "unit_l_um": l_um,
        "units": units,
        "rows": ROWS,
        "dummies": dummies,
        "ports": ["TOP", "BOT"],
    }

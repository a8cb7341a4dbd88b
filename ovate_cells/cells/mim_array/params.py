from ...kit import passive_problems
from ..common import check_keys, number, problems_to_error, whole

GENERATOR = "hdl21"
KEYS = {"unit_w_um", "unit_l_um", "units"}
OPTIONAL = {"dummies"}
ROWS = 2                    # units are split over two equal rows
DUMMIES = 2                 # one at each end unless the case says otherwise


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    w_um = number(case, "unit_w_um")
    l_um = number(case, "unit_l_um")
    problems_to_error(passive_problems("cap_cmim", w_um, l_um))
    units = whole(case, "units", ROWS, even=True)
    dummies = whole({"dummies": DUMMIES, **case}, "dummies", 0, even=True)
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

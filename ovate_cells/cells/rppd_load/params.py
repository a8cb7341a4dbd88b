from ...kit import passive_problems
from ..common import CaseError, check_keys, number, problems_to_error, whole

GENERATOR = "hdl21"
KEYS = {"unit_w_um", "series", "parallel"}
OPTIONAL = {"unit_l_um", "squares", "dummies"}
LOADS = ("OUT1", "OUT2")
DUMMIES = 2                 # one at each end of the row


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    w_um = number(case, "unit_w_um")
    if ("unit_l_um" in case) == ("squares" in case):
        raise CaseError("give the unit length as exactly one of unit_l_um and squares")
    if "squares" in case:
        l_um = round(number(case, "squares") * w_um, 6)
    else:
        l_um = number(case, "unit_l_um")
    problems = passive_problems("rppd", w_um, l_um)
    if "squares" in case and problems:
        problems = [f"squares = {case['squares']!r} on a {w_um:g} um unit: " + "; ".join(problems)]
    problems_to_error(problems)

    series = whole(case, "series", 1)
    parallel = whole(case, "parallel", 1)
    if series * parallel % 2:
        raise CaseError(f"series x parallel = {series} x {parallel} = {series * parallel} units a load is odd, "
                        "and the row puts both loads on one centroid only with an even count")
    dummies = whole({"dummies": DUMMIES, **case}, "dummies", 2, even=True)
    return {
        "cell": case["name"],
        "kind": "rppd_load",
        "model": "rppd",
        "unit_w_um": w_um,
        "unit_l_um": l_um,
        "squares": round(l_um / w_um, 4),
        "series": series,
        "parallel": parallel,
        "units_per_load": series * parallel,
        "dummies": dummies,
        "loads": list(LOADS),
        "ports": ["VDD", *LOADS, "VSS"],
    }

from ...kit import NPN_LE_UM, NPN_WE_UM, npn_problems
from ..common import check_keys, problems_to_error

GENERATOR = "hdl21"
KEYS = {"nx"}
OPTIONAL = {"le_um", "we_um"}


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    problems_to_error(npn_problems(case["nx"], case.get("le_um", NPN_LE_UM), case.get("we_um", NPN_WE_UM)))
    return {
        "cell": case["name"],
        "kind": "hbt_pair",
        "model": "npn13G2",
        "nx": case["nx"],
        "le_um": NPN_LE_UM,
        "we_um": NPN_WE_UM,
        "ports": ["C1", "C2", "B1", "B2", "E", "VSS"],
    }

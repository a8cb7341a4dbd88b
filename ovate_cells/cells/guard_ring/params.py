from ..common import check_keys, choice, number

GENERATOR = "hdl21"
KEYS = {"ring", "inner_w_um", "inner_h_um"}
OPTIONAL = {"width_um"}
RAILS = {"ptap": "VSS", "ntap": "VDD"}
GRID_UM = 0.005


def resolve(case):
    check_keys(case, KEYS, OPTIONAL)
    ring = choice(case, "ring", tuple(RAILS))
    params = {
        "cell": case["name"],
        "kind": "guard_ring",
        "ring": ring,
        "inner_w_um": number(case, "inner_w_um"),
        "inner_h_um": number(case, "inner_h_um"),
        "ports": [RAILS[ring]],
    }
    if "width_um" in case:
        params["width_um"] = number(case, "width_um")
    return params

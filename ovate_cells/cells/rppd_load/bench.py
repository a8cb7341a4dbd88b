import re

from ...sizing.passives import rppd_resistance
from ..cases import template

NAME = "rppd_load"
LOAD_DROP_V = 0.30          # ring swing, 340 uA in 0.90 kohm


def deck(resolved):
    pairs = []
    for params in resolved:
        if params["kind"] != "rppd_load":
            continue
        if not re.fullmatch(r"[a-z]\w*", params["cell"]):
            raise ValueError(f"cell name {params['cell']!r} cannot name an ngspice vector")
        hand_ohm = rppd_resistance(params["unit_w_um"], params["unit_l_um"]) * params["series"] / params["parallel"]
        pairs.append({"cell": params["cell"], "loads": params["loads"],
                      "units": f"{params['series']} series x {params['parallel']} parallel",
                      "unit": f"{params['unit_w_um']:g} x {params['unit_l_um']:g} um",
                      "hand_ohm": f"{hand_ohm:.6g}"})
    if not pairs:
        raise ValueError("no rppd load pair in the cases, so the rppd_load bench has nothing to measure")
    return template("rppd_load/bench.sp.j2").render(pairs=pairs, load_drop=f"{LOAD_DROP_V:g}")

import re

from ..cases import template

NAME = "mim_array"
FREQUENCY_HZ = 1e6          # each unit's 55 mohm is under 2e-8 of its reactance here


def deck(resolved):
    arrays = []
    for params in resolved:
        if params["kind"] != "mim_array":
            continue
        if not re.fullmatch(r"[a-z]\w*", params["cell"]):
            raise ValueError(f"cell name {params['cell']!r} cannot name an ngspice vector")
        arrays.append({"cell": params["cell"], "units": params["units"],
                       "unit": f"{params['unit_w_um']:g} x {params['unit_l_um']:g} um"})
    if not arrays:
        raise ValueError("no MIM array in the cases, so the mim_array bench has nothing to measure")
    return template("mim_array/bench.sp.j2").render(arrays=arrays, frequency=f"{FREQUENCY_HZ:g}")

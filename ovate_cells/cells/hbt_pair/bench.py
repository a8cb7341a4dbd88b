import re

from ..cases import template

NAME = "hbt_pair"
PORTS = ("C1", "C2", "B1", "B2", "E", "VSS")
TAIL_UA = 150           # 2:1 split, 100 and 50 uA, the VCO's current per device
SPLIT = 2
SWEEP_MV = 100
STEP_MV = 0.1


def nodes(params, index):
    """The bench node on every port of one pair, in the subcircuit's port order."""
    ports = params.get("ports")
    if not isinstance(ports, list) or sorted(ports) != sorted(PORTS):
        raise ValueError(f"hbt_pair case {params.get('cell')!r} must have the ports {' '.join(PORTS)}")
    return ["0" if port == "VSS" else f"{port.lower()}_{index}" for port in ports]


def deck(resolved):
    pairs = []
    for params in resolved:
        if params.get("kind") != "hbt_pair":
            continue
        cell = params.get("cell")
        # the cell name becomes part of an ngspice vector name
        if not isinstance(cell, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
            raise ValueError(f"hbt_pair cell name {cell!r} must be lower case letters, digits and underscores")
        pairs.append({"cell": cell, "nodes": nodes(params, len(pairs) + 1)})
    if not pairs:
        raise ValueError("no hbt_pair in the cases, so the hbt_pair bench has nothing to measure")
    return template("hbt_pair/bench.sp.j2").render(pairs=pairs, tail_ua=f"{TAIL_UA:g}", split=f"{SPLIT:g}",
                                                   sweep_mv=f"{SWEEP_MV:g}", step_mv=f"{STEP_MV:g}")

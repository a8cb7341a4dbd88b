import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import finger_problems, length_problems  # noqa: E402

DUMMY = "DUMMY"
MODEL = "sg13_lv_nmos"

# GEOMETRY (um, y = 0 at the bottom of the units' Activ)
STRIP_WIDTH = 0.29          # source and drain Metal1, one Via1 wide
STRAP_MAX = 1.0             # Metal2 drain strap
UNIT_GAP = 0.6
RAIL_TOP = -0.4
DRAIN_BOTTOM = -0.05        # keeps M1.d area on a 0.3 um finger
RAIL_HEIGHT = 1.0
DUMMY_BAR = (-0.8, -0.13)
DUMMY_CONTACTS = (-0.8, -0.45)
GATE_BAR = (0.13, 0.53)     # above the Activ
GATE_BUS = (0.22, 0.82)     # above the Activ
RING_WIDTH = 0.62
RING_SIDE_GAP = 0.8
RING_TOP_GAP = 0.6
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.4
TRACK_GAP = 0.5
TRACK_OVERHANG = 0.6


# ARRANGEMENT
def arrangement(units, dummies_per_end):
    """Net of every slot, left to right, with DUMMY at both ends.

    The active slots read the same in both directions, so every net has its
    centroid at the middle of the row. IREF takes the middle, and a net with
    several units per half is spread evenly over the half.
    """
    if not isinstance(units, dict) or not units:
        raise ValueError("units must map each net to its number of units")
    if isinstance(dummies_per_end, bool) or not isinstance(dummies_per_end, int) or dummies_per_end < 1:
        raise ValueError(f"dummies_per_end = {dummies_per_end!r} must be a whole number of at least 1")

    nets = sorted(units, key=lambda net: net != "IREF")
    placed = []
    for rank, net in enumerate(nets):
        count = units[net]
        if not isinstance(net, str) or not net or net in (DUMMY, "VSS"):
            raise ValueError(f"{net!r} cannot be the drain net of a unit")
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise ValueError(f"units[{net!r}] = {count!r} must be an even whole number of at least 2")
        half = count // 2
        placed += [((index + 0.5) / half, rank, net) for index in range(half)]

    outward = [net for _, _, net in sorted(placed)]
    dummies = [DUMMY] * dummies_per_end
    return dummies + outward[::-1] + outward + dummies


# PARAMETERS
def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    missing = [key for key in ("cell", "model", "l_um", "w_unit_um", "ng_unit", "units", "dummies_per_end", "ports")
               if key not in params]
    if missing:
        return [f"missing {', '.join(missing)}"]

    problems = []
    if not isinstance(params["cell"], str) or not params["cell"]:
        problems.append("cell must be a name")
    if params["model"] != MODEL:
        problems.append(f"model {params['model']!r} is not drawn, only {MODEL}")
    try:
        arrangement(params["units"], params["dummies_per_end"])
    except ValueError as error:
        problems.append(str(error))
    else:
        if "IREF" not in params["units"]:
            problems.append("units has no IREF, the diode-connected reference")
        wanted = set(params["units"]) | {"VSS"}
        if not isinstance(params["ports"], list) or set(params["ports"]) != wanted or len(params["ports"]) != len(wanted):
            problems.append(f"ports must be exactly {' '.join(sorted(wanted))}")

    ng = params["ng_unit"]
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        return problems + [f"ng_unit = {ng!r} must be a whole number of at least 1"]
    l_um, w_um = params["l_um"], params["w_unit_um"]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (l_um, w_um)):
        return problems + ["l_um and w_unit_um must be numbers"]
    return problems + length_problems(l_um, MODEL) + finger_problems(w_um / ng, MODEL)


# DRAWING
def unit_geometry(cell, common):
    """Activ box, Metal1 strip centres and GatPoly fingers of the PCell, in um."""
    import pya

    def boxes(name):
        region = pya.Region(cell.begin_shapes_rec(common.layer(cell, name))).merged()
        return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    activ = boxes("Activ")
    strips = [(box.left + box.right) / 2 for box in boxes("Metal1")]
    fingers = [(box.left, box.right) for box in boxes("GatPoly")]
    return activ, strips, fingers


def build(params, common):
    import pya

    from ovate_cells.layout import rings

    l_um = float(params["l_um"])
    w_um = float(params["w_unit_um"])
    ng = params["ng_unit"]
    slots = arrangement(params["units"], params["dummies_per_end"])
    nets = sorted(params["units"], key=lambda net: net != "IREF")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    unit = common.pcell(layout, "nmos", {"model": MODEL, "w": common.um_str(w_um),
                                         "l": common.um_str(l_um), "ng": str(ng)})
    activ, strips, fingers = unit_geometry(unit, common)
    if len(activ) != 1 or len(strips) != ng + 1 or len(fingers) != ng or activ[0].left != 0 or activ[0].bottom != 0:
        common.fail(f"the nmos PCell drew {len(strips)} Metal1 strips and {len(fingers)} gates for ng={ng}")
    unit_width = activ[0].right
    height = activ[0].top

    # dimensions that follow the size
    finger_pitch = strips[1] - strips[0]
    strap = common.snap(min(STRAP_MAX, max(STRIP_WIDTH, 2 * finger_pitch - 0.5)) / 2) * 2e-3

    # With an odd ng two drain straps face each other across the middle gap,
    # so the gap grows with the strap to keep M2.e.
    gap = max(UNIT_GAP, strap)
    step = unit_width + gap
    row_width = len(slots) * step - gap
    ring_inner = (-RING_SIDE_GAP, RAIL_TOP - RAIL_HEIGHT, row_width + RING_SIDE_GAP, height + GATE_BUS[1] + RING_TOP_GAP)
    ring_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH,
                  ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)
    tracks = {}
    for index, net in enumerate(nets):
        track_top = ring_outer[1] - TRACK_GAP - index * (TRACK_WIDTH + TRACK_SPACE)
        tracks[net] = (track_top - TRACK_WIDTH, track_top)

    # units and their source, drain and dummy gate wiring
    drains = {net: [] for net in nets}
    gate_span = []
    for slot, net in enumerate(slots):
        # Mirroring the right half keeps the row symmetric when ng is odd.
        x0 = slot * step
        flipped = slot >= len(slots) // 2
        if flipped:
            placement = pya.Trans(pya.Trans.M90, common.snap(x0 + unit_width), 0)
            place = lambda x, x0=x0: x0 + unit_width - x
        else:
            placement = pya.Trans(common.snap(x0), 0)
            place = lambda x, x0=x0: x0 + x
        top.insert(pya.CellInstArray(unit.cell_index(), placement))

        for column, centre in enumerate(strips):
            x = place(centre)
            if net != DUMMY and column % 2:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, DRAIN_BOTTOM, x + STRIP_WIDTH / 2, height)
                common.via_array(top, "Via1", x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, height)
                drains[net].append(x)
            else:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, RAIL_TOP - 0.05, x + STRIP_WIDTH / 2, height)

        edges = [place(edge) for finger in fingers for edge in finger]
        left, right = min(edges), max(edges)
        if net != DUMMY:
            gate_span += [left, right]
            continue

        # A narrow dummy gate is widened below the Activ to hold one contact.
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        common.rect(top, "GatPoly", left, DUMMY_BAR[0], right, DUMMY_BAR[1])
        common.via_array(top, "Cont", left, DUMMY_CONTACTS[0], right, DUMMY_CONTACTS[1])

    # gate bar and bus over the active units
    gate_left, gate_right = min(gate_span), max(gate_span)
    common.rect(top, "GatPoly", gate_left, height + GATE_BAR[0], gate_right, height + GATE_BAR[1])
    common.via_array(top, "Cont", gate_left, height + GATE_BAR[0], gate_right, height + GATE_BAR[1])
    common.rect(top, "Metal1", gate_left, height + GATE_BUS[0], gate_right, height + GATE_BUS[1])

    # VSS ring and rail
    rings.ptap_ring(top, [ring_inner], RING_WIDTH)
    common.rect(top, "Metal1", ring_inner[0], ring_inner[1], ring_inner[2], RAIL_TOP)
    common.label(top, "Metal1", "VSS", ring_outer[0] + RING_WIDTH / 2, ring_outer[1] + RING_WIDTH / 2)

    # drain straps and tracks
    for net in nets:
        bottom, track_top = tracks[net]
        strap_top = height + GATE_BUS[1] if net == "IREF" else height
        for x in drains[net]:
            common.rect(top, "Metal2", x - strap / 2, bottom, x + strap / 2, strap_top)
            common.via_array(top, "Via2", x - strap / 2, bottom, x + strap / 2, track_top)
            if net == "IREF":
                common.via_array(top, "Via1", x - strap / 2, height + GATE_BUS[0], x + strap / 2, height + GATE_BUS[1])
        left = min(drains[net]) - TRACK_OVERHANG
        right = max(drains[net]) + TRACK_OVERHANG
        common.rect(top, "Metal3", left, bottom, right, track_top)
        common.label(top, "Metal3", net, left + TRACK_OVERHANG / 2, (bottom + track_top) / 2)

    return layout, top, slots


def main(params_path, out_path):
    from ovate_cells.layout import common

    try:
        with open(params_path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        common.fail(f"tail_mirror: cannot read {params_path}: {error}")
    if not isinstance(params, dict):
        common.fail(f"tail_mirror: {params_path} does not hold a parameter map")
    problems = check_params(params)
    if problems:
        common.fail(f"tail_mirror: {params_path}: {'; '.join(problems)}")

    layout, top, slots = build(params, common)
    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    layout.write(out_path)
    box = top.dbbox()
    print(f"{top.name}: {' '.join(slots)}; {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    if "params" not in globals() or "out" not in globals():
        sys.stderr.write("ERROR: tail_mirror: give -rd params=CELL.json -rd out=CELL.gds\n")
        sys.exit(1)
    main(params, out)  # noqa: F821 (set by -rd)

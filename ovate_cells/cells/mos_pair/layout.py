import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import MOS_MODELS, finger_problems, length_problems  # noqa: E402
from ovate_cells.layout.common import (  # noqa: E402
    STRIP_WIDTH, STRAP_MAX, UNIT_GAP, RAIL_TOP, RAIL_HEIGHT, DRAIN_BOTTOM, DUMMY_BAR, DUMMY_CONTACTS, GATE_BAR,
    RING_WIDTH, RING_SIDE_GAP, RING_TOP_GAP, TRACK_WIDTH, TRACK_SPACE, TRACK_GAP, TRACK_OVERHANG)

DUMMY = "DUMMY"
PATTERNS = ("ABBA", "ABAB")
PORTS = ["D1", "D2", "G1", "G2", "S", "B"]
KEYS = ("cell", "model", "l_um", "w_unit_um", "ng_unit", "units", "dummies_per_end", "pattern", "ports")

# GEOMETRY (um, y = 0 at the bottom of the units' Activ)
RAIL_GAP = 0.4
GATE_PAD = (0.22, 0.82)     # above the Activ


# ARRANGEMENT
def arrangement(units, dummies_per_end, pattern="ABBA"):
    """Drain net of every device from left to right, with DUMMY at both ends.

    ABBA repeats D1 D2 D2 D1. ABAB alternates over the left half and mirrors it into the right half
    (D1 D2 D1 D2 D2 D1 D2 D1 for 4 units a side). Both give the two sides one centroid.
    """
    if pattern not in PATTERNS:
        raise ValueError(f"pattern = {pattern!r} must be one of {', '.join(PATTERNS)}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise ValueError(f"units = {units!r} must be a whole number of at least 2")
    if units % 2:
        raise ValueError(f"units = {units} is odd, and pattern {pattern} places only an even number of units a side")
    if isinstance(dummies_per_end, bool) or not isinstance(dummies_per_end, int) or dummies_per_end < 1:
        raise ValueError(f"dummies_per_end = {dummies_per_end!r} must be a whole number of at least 1")

    if pattern == "ABBA":
        middle = ["D1", "D2", "D2", "D1"] * (units // 2)
    else:
        half = ["D1", "D2"] * (units // 2)
        middle = half + half[::-1]
    dummies = [DUMMY] * dummies_per_end
    return dummies + middle + dummies


# PARAMETERS
def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        return [f"missing {', '.join(missing)}"]

    problems = []
    if not isinstance(params["cell"], str) or not params["cell"]:
        problems.append("cell must be a name")
    model = params["model"]
    if model not in MOS_MODELS:
        problems.append(f"model {model!r} is not drawn, only {' or '.join(MOS_MODELS)}")
        model = "sg13_lv_nmos"
    try:
        slots = arrangement(params["units"], params["dummies_per_end"], params["pattern"])
    except ValueError as error:
        problems.append(str(error))
    else:
        if "row" in params and params["row"] != slots:
            problems.append(f"row {params['row']} is not the {params['pattern']} order {slots}")
    if params["ports"] != PORTS:
        problems.append(f"ports must be {' '.join(PORTS)} in this order")

    ng = params["ng_unit"]
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        return problems + [f"ng_unit = {ng!r} must be a whole number of at least 1"]
    l_um, w_um = params["l_um"], params["w_unit_um"]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (l_um, w_um)):
        return problems + ["l_um and w_unit_um must be numbers"]
    return problems + length_problems(l_um, model) + finger_problems(w_um / ng, model)


# DRAWING
def build(params, common):
    import pya

    from ovate_cells.layout import rings

    model = params["model"]
    l_um = float(params["l_um"])
    w_um = float(params["w_unit_um"])
    ng = params["ng_unit"]
    slots = arrangement(params["units"], params["dummies_per_end"], params["pattern"])

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    unit = common.pcell(layout, MOS_MODELS[model], {"model": model, "w": common.um_str(w_um),
                                                    "l": common.um_str(l_um), "ng": str(ng)})
    activ, strips, fingers = common.mos_unit_geometry(unit)
    if len(activ) != 1 or len(strips) != ng + 1 or len(fingers) != ng or activ[0].left != 0 or activ[0].bottom != 0:
        common.fail(f"mos_pair: the {MOS_MODELS[model]} PCell drew {len(strips)} Metal1 strips and "
                    f"{len(fingers)} gates for ng={ng}")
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
    rail_bottom = RAIL_TOP - RAIL_HEIGHT
    ring_inner = (-RING_SIDE_GAP, rail_bottom - RAIL_GAP, row_width + RING_SIDE_GAP,
                  height + GATE_PAD[1] + RING_TOP_GAP)
    ring_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH,
                  ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)
    tracks = {}
    for index, net in enumerate(("D1", "D2")):
        top_edge = ring_outer[1] - TRACK_GAP - index * (TRACK_WIDTH + TRACK_SPACE)
        tracks[net] = (top_edge - TRACK_WIDTH, top_edge)
    for index, net in enumerate(("G1", "G2")):
        bottom = ring_outer[3] + TRACK_GAP + index * (TRACK_WIDTH + TRACK_SPACE)
        tracks[net] = (bottom, bottom + TRACK_WIDTH)

    # units, their strips, gate pads and dummy gates
    drains = {"D1": [], "D2": []}
    gates = {"G1": [], "G2": []}
    sources = []
    dummy_edges = []
    for slot, net in enumerate(slots):
        # Mirroring the right half keeps the row symmetric when ng is odd.
        x0 = slot * step
        if slot >= len(slots) // 2:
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
                if net == DUMMY:
                    dummy_edges += [x - STRIP_WIDTH / 2, x + STRIP_WIDTH / 2]
                else:
                    sources += [x - STRIP_WIDTH / 2, x + STRIP_WIDTH / 2]

        # A narrow gate is widened outside the Activ to hold one contact.
        edges = [place(edge) for finger in fingers for edge in finger]
        left, right = min(edges), max(edges)
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        if net == DUMMY:
            common.rect(top, "GatPoly", left, DUMMY_BAR[0], right, DUMMY_BAR[1])
            common.via_array(top, "Cont", left, DUMMY_CONTACTS[0], right, DUMMY_CONTACTS[1])
            continue
        common.rect(top, "GatPoly", left, height + GATE_BAR[0], right, height + GATE_BAR[1])
        common.via_array(top, "Cont", left, height + GATE_BAR[0], right, height + GATE_BAR[1])
        common.rect(top, "Metal1", left, height + GATE_PAD[0], right, height + GATE_PAD[1])
        gates["G" + net[1]].append((x0 + unit_width / 2, min(STRAP_MAX, right - left)))

    # The pmos PCell draws pSD 0.18 um past its Activ, which leaves a gap under pSD.b between
    # units, so one pSD box covers the whole row.
    implant = pya.Region(unit.begin_shapes_rec(common.layer(unit, "pSD"))).bbox().to_dtype(layout.dbu)
    if not implant.empty():
        common.rect(top, "pSD", implant.left, implant.bottom, row_width - implant.left, implant.top)

    # source rail
    common.rect(top, "Metal1", min(sources), rail_bottom, max(sources), RAIL_TOP)
    common.label(top, "Metal1", "S", (min(sources) + max(sources)) / 2, (rail_bottom + RAIL_TOP) / 2)

    # ring on B, with the dummies tied to it at both ends
    if model == "sg13_lv_pmos":
        rings.ntap_ring(top, [ring_inner], RING_WIDTH)
    else:
        rings.ptap_ring(top, [ring_inner], RING_WIDTH)
    common.label(top, "Metal1", "B", ring_outer[0] + RING_WIDTH / 2, ring_outer[1] + RING_WIDTH / 2)
    axis = row_width / 2
    left_end = max(edge for edge in dummy_edges if edge < axis)
    right_end = min(edge for edge in dummy_edges if edge > axis)
    common.rect(top, "Metal1", ring_inner[0], ring_inner[1], left_end, RAIL_TOP)
    common.rect(top, "Metal1", right_end, ring_inner[1], ring_inner[2], RAIL_TOP)

    # Every drain strap runs down to the far track and every gate strap up to the far track,
    # so both sides see the same Metal2 and Metal3 however the tracks are stacked.
    far_bottom = tracks["D2"][0]
    for net, places in drains.items():
        bottom, top_edge = tracks[net]
        for x in places:
            common.rect(top, "Metal2", x - strap / 2, far_bottom, x + strap / 2, height)
            common.via_array(top, "Via2", x - strap / 2, bottom, x + strap / 2, top_edge)
    far_top = tracks["G2"][1]
    for net, places in gates.items():
        bottom, top_edge = tracks[net]
        for x, width in places:
            common.rect(top, "Metal2", x - width / 2, height + GATE_PAD[0], x + width / 2, far_top)
            common.via_array(top, "Via1", x - width / 2, height + GATE_PAD[0], x + width / 2, height + GATE_PAD[1])
            common.via_array(top, "Via2", x - width / 2, bottom, x + width / 2, top_edge)

    # tracks, each the full width of its group
    drain_span = [x for places in drains.values() for x in places]
    gate_span = [x for places in gates.values() for x, _ in places]
    for nets, span in ((("D1", "D2"), drain_span), (("G1", "G2"), gate_span)):
        left = min(span) - TRACK_OVERHANG - STRAP_MAX / 2
        right = max(span) + TRACK_OVERHANG + STRAP_MAX / 2
        for net in nets:
            bottom, top_edge = tracks[net]
            common.rect(top, "Metal3", left, bottom, right, top_edge)
            common.label(top, "Metal3", net, left + TRACK_OVERHANG / 2, (bottom + top_edge) / 2)

    return layout, top, slots


def main(params_path, out_path):
    from ovate_cells.layout import common

    params = common.read_params("mos_pair", params_path, check_params)
    layout, top, slots = build(params, common)
    common.write_layout(layout, top, out_path, " ".join(slots))


if __name__ == "__main__":
    from ovate_cells.layout import common

    main(*common.script_arguments("mos_pair", globals()))

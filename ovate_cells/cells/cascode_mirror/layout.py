import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import MOS_MODELS, finger_problems, length_problems  # noqa: E402
from ovate_cells.layout.common import (  # noqa: E402
    STRIP_WIDTH, STRAP_MAX, UNIT_GAP, RAIL_TOP, RAIL_HEIGHT, DRAIN_BOTTOM, DUMMY_BAR, DUMMY_CONTACTS, GATE_BAR,
    GATE_BUS, RING_WIDTH, RING_SIDE_GAP, RING_TOP_GAP, TRACK_WIDTH, TRACK_SPACE, TRACK_GAP, TRACK_OVERHANG)

DUMMY = "DUMMY"
RAILS = {"nmos": "VSS", "pmos": "VDD"}
BIASES = ("stacked_diode", "lv_branch")
REQUIRED = ("cell", "model", "rail", "bias", "l_um", "w_unit_um", "ng_unit", "l_cascode_um", "w_cascode_um",
            "ng_cascode", "units", "dummies_per_end", "ports")

# GEOMETRY (um, y = 0 at the bottom of the mirror row's Activ)
TIE_BAR = (-0.85, -0.4)     # below a unit's Activ
MIDDLE_GAP = 0.5            # mirror gate bus to the first middle track
CASCODE_GAP = 1.0           # last middle track to the cascode Activ
SIDE_STRAP = 0.8
PSD_OVER = (0.18, 0.3)      # pmos PCell's pSD beyond its Activ, across and along the fingers


# ARRANGEMENT
def arrangement(units, dummies_per_end):
    """Net of every slot, left to right, with DUMMY at both ends.

    The active slots read the same in both directions, so every net has its centroid at the middle of the
    row. Each net's units are spread evenly over a half, and IREF wins a tie for the middle.
    """
    if not isinstance(units, dict) or not units:
        raise ValueError("units must map each net to its number of units")
    if isinstance(dummies_per_end, bool) or not isinstance(dummies_per_end, int) or dummies_per_end < 1:
        raise ValueError(f"dummies_per_end = {dummies_per_end!r} must be a whole number of at least 1")

    nets = sorted(units, key=lambda net: net != "IREF")
    placed = []
    for rank, net in enumerate(nets):
        count = units[net]
        if not isinstance(net, str) or not net or net in (DUMMY, "ICASC", *RAILS.values()):
            raise ValueError(f"{net!r} cannot be the drain net of a unit")
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise ValueError(f"units[{net!r}] = {count!r} must be an even whole number of at least 2")
        half = count // 2
        placed += [((index + 0.5) / half, rank, net) for index in range(half)]

    outward = [net for _, _, net in sorted(placed)]
    dummies = [DUMMY] * dummies_per_end
    return dummies + outward[::-1] + outward + dummies


# PARAMETERS
def _device_problems(params, name, w_key, l_key, ng_key, model):
    ng, w_um, l_um = params[ng_key], params[w_key], params[l_key]
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        return [f"{ng_key} = {ng!r} must be a whole number of at least 1"]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (w_um, l_um)):
        return [f"{w_key} and {l_key} must be numbers"]
    return [f"{name}: {problem}" for problem in length_problems(l_um, model) + finger_problems(w_um / ng, model)]


def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    required = REQUIRED + (("w_bias_um", "ng_bias") if params.get("bias") == "lv_branch" else ())
    missing = [key for key in required if key not in params]
    if missing:
        return [f"missing {', '.join(missing)}"]

    problems = []
    if not isinstance(params["cell"], str) or not params["cell"]:
        problems.append("cell must be a name")
    model = params["model"]
    if model not in MOS_MODELS:
        return problems + [f"model {model!r} is not drawn, only {', '.join(MOS_MODELS)}"]
    rail = RAILS[MOS_MODELS[model]]
    if params["rail"] != rail:
        problems.append(f"rail {params['rail']!r} does not suit {model}, whose rail is {rail}")
    bias = params["bias"]
    if bias not in BIASES:
        return problems + [f"bias {bias!r} must be one of {', '.join(BIASES)}"]

    try:
        arrangement(params["units"], params["dummies_per_end"])
    except ValueError as error:
        problems.append(str(error))
    else:
        if "IREF" not in params["units"]:
            problems.append("units has no IREF, the reference")
        outs = [net for net in params["units"] if net != "IREF"]
        wanted = ["IREF", *(["ICASC"] if bias == "lv_branch" else []), *outs, rail]
        if params["ports"] != wanted:
            problems.append(f"ports must be {' '.join(wanted)}")

    problems += _device_problems(params, "mirror unit", "w_unit_um", "l_um", "ng_unit", model)
    problems += _device_problems(params, "cascode unit", "w_cascode_um", "l_cascode_um", "ng_cascode", model)
    if bias == "lv_branch":
        problems += _device_problems(params, "bias device", "w_bias_um", "l_cascode_um", "ng_bias", model)
    return problems


# UNITS
class Unit:
    """One PCell variant, its Activ at (0, 0), with the Metal1 strip centres and gate edges it drew."""

    def __init__(self, layout, common, kind, model, w_um, l_um, ng):
        import pya

        self.common = common
        self.cell = common.pcell(layout, kind, {"model": model, "w": common.um_str(w_um),
                                                "l": common.um_str(l_um), "ng": str(ng)})

        def boxes(name):
            region = pya.Region(self.cell.begin_shapes_rec(common.layer(self.cell, name))).merged()
            return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                          key=lambda box: box.left)

        activ = boxes("Activ")
        self.strips = [(box.left + box.right) / 2 for box in boxes("Metal1")]
        self.fingers = [(box.left, box.right) for box in boxes("GatPoly")]
        if len(activ) != 1 or len(self.strips) != ng + 1 or len(self.fingers) != ng or activ[0].left != 0 \
                or activ[0].bottom != 0:
            common.fail(f"cascode_mirror: the {kind} PCell drew {len(self.strips)} Metal1 strips and "
                        f"{len(self.fingers)} gates for ng={ng}")
        self.width = activ[0].right
        self.height = activ[0].top
        pitch = self.strips[1] - self.strips[0]
        self.strap = common.snap(min(STRAP_MAX, max(STRIP_WIDTH, 2 * pitch - 0.5)) / 2) * 2e-3

    def place(self, top, x0, y0, flipped):
        """Insert the unit with its Activ's lower left at (x0, y0); strip centres left to right by column,
        and the gate span."""
        import pya

        if flipped:
            top.insert(pya.CellInstArray(self.cell.cell_index(),
                                         pya.Trans(pya.Trans.M90, self.common.snap(x0 + self.width),
                                                   self.common.snap(y0))))
            strips = [x0 + self.width - x for x in self.strips]
        else:
            top.insert(pya.CellInstArray(self.cell.cell_index(),
                                         pya.Trans(self.common.snap(x0), self.common.snap(y0))))
            strips = [x0 + x for x in self.strips]
        edges = [x0 + self.width - edge if flipped else x0 + edge for finger in self.fingers for edge in finger]
        return strips, (min(edges), max(edges))


# DRAWING
def build(params, common):
    import pya

    from ovate_cells.layout import rings

    model, rail, lv = params["model"], params["rail"], params["bias"] == "lv_branch"
    kind = MOS_MODELS[model]
    slots = arrangement(params["units"], params["dummies_per_end"])
    nets = [net for net in params["ports"] if net != rail]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    mirror = Unit(layout, common, kind, model, float(params["w_unit_um"]), float(params["l_um"]), params["ng_unit"])
    cascode = Unit(layout, common, kind, model, float(params["w_cascode_um"]), float(params["l_cascode_um"]),
                   params["ng_cascode"])
    bias = Unit(layout, common, kind, model, float(params["w_bias_um"]), float(params["l_cascode_um"]),
                params["ng_bias"]) if lv else None

    # columns shared by both rows
    # With an odd ng two drain straps face each other across the middle gap, so the gap grows with the strap.
    slot_width = max(mirror.width, cascode.width)
    gap = max(UNIT_GAP, mirror.strap, cascode.strap)
    step = slot_width + gap
    row_width = len(slots) * step - gap
    centres = [slot * step + slot_width / 2 for slot in range(len(slots))]

    # rows and tracks, bottom up
    middle_nets = [net for net in nets if net != "ICASC"]
    middle_bottom = mirror.height + GATE_BUS[1] + MIDDLE_GAP
    middle_tracks = {}
    for index, net in enumerate(middle_nets):
        bottom = middle_bottom + index * (TRACK_WIDTH + TRACK_SPACE)
        middle_tracks[net] = (bottom, bottom + TRACK_WIDTH)
    cascode_y = middle_bottom + len(middle_nets) * (TRACK_WIDTH + TRACK_SPACE) - TRACK_SPACE + CASCODE_GAP
    upper_height = max(cascode.height, bias.height if lv else 0)
    ring_inner = (-RING_SIDE_GAP, RAIL_TOP - RAIL_HEIGHT, row_width + RING_SIDE_GAP,
                  cascode_y + upper_height + GATE_BUS[1] + RING_TOP_GAP)
    holes = [ring_inner]
    if lv:
        left = ring_inner[2] + RING_WIDTH
        holes.append((left, ring_inner[1], left + 2 * RING_SIDE_GAP + bias.width, ring_inner[3]))
    ring_outer = (holes[0][0] - RING_WIDTH, ring_inner[1] - RING_WIDTH, holes[-1][2] + RING_WIDTH,
                  ring_inner[3] + RING_WIDTH)
    tracks = {}
    for index, net in enumerate(nets):
        bottom = ring_outer[3] + TRACK_GAP + index * (TRACK_WIDTH + TRACK_SPACE)
        tracks[net] = (bottom, bottom + TRACK_WIDTH)

    straps = {net: [] for net in nets}      # (left, right, bottom) of every Metal2 strap up to a port track
    middle_bars = {net: [] for net in middle_nets}

    # mirror row
    mirror_gates = []
    mirror_drains = {}
    for slot, net in enumerate(slots):
        flipped = slot >= len(slots) // 2
        strips, span = mirror.place(top, centres[slot] - mirror.width / 2, 0, flipped)
        drains = []
        for column, x in enumerate(strips):
            if net != DUMMY and column % 2:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, DRAIN_BOTTOM, x + STRIP_WIDTH / 2, mirror.height)
                common.via_array(top, "Via1", x - STRIP_WIDTH / 2, 0, x + STRIP_WIDTH / 2, mirror.height)
                drains.append(x)
            else:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, RAIL_TOP - 0.05, x + STRIP_WIDTH / 2, mirror.height)
        if net == DUMMY:
            dummy_gate(top, common, span, 0)
        else:
            mirror_gates += span
            mirror_drains[slot] = drains

    # cascode row
    cascode_gates = []
    for slot, net in enumerate(slots):
        flipped = slot >= len(slots) // 2
        strips, span = cascode.place(top, centres[slot] - cascode.width / 2, cascode_y, flipped)
        top_y = cascode_y + cascode.height
        if net == DUMMY:
            for x in strips:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, cascode_y + TIE_BAR[0], x + STRIP_WIDTH / 2, top_y)
            dummy_gate(top, common, span, cascode_y)
            continue

        cascode_gates += span
        bottom, track_top = middle_tracks[net]
        sources = []
        for column, x in enumerate(strips):
            if column % 2:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, cascode_y + DRAIN_BOTTOM, x + STRIP_WIDTH / 2, top_y)
                common.via_array(top, "Via1", x - STRIP_WIDTH / 2, cascode_y, x + STRIP_WIDTH / 2, top_y)
                straps[net].append((x - cascode.strap / 2, x + cascode.strap / 2, cascode_y))
            else:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, bottom, x + STRIP_WIDTH / 2, top_y)
                common.via_array(top, "Via1", x - STRIP_WIDTH / 2, bottom, x + STRIP_WIDTH / 2, track_top)
                sources.append(x)

        # mirror drains and cascode sources meet on one Metal2 bar over their middle track
        ups = [(x - mirror.strap / 2, x + mirror.strap / 2) for x in mirror_drains[slot]]
        for left, right in ups:
            common.rect(top, "Metal2", left, 0, right, track_top)
        bar = (min([left for left, _ in ups] + [x - STRIP_WIDTH / 2 for x in sources]),
               max([right for _, right in ups] + [x + STRIP_WIDTH / 2 for x in sources]))
        common.rect(top, "Metal2", bar[0], bottom, bar[1], track_top)
        common.via_array(top, "Via2", bar[0], bottom, bar[1], track_top)
        middle_bars[net].append(bar)

    # cascode dummies tie to the ring sides
    dummies = params["dummies_per_end"]
    inner_left = centres[dummies - 1] + cascode.width / 2
    inner_right = centres[-dummies] - cascode.width / 2
    common.rect(top, "Metal1", ring_inner[0], cascode_y + TIE_BAR[0], inner_left, cascode_y + TIE_BAR[1])
    common.rect(top, "Metal1", inner_right, cascode_y + TIE_BAR[0], ring_inner[2], cascode_y + TIE_BAR[1])

    # gate bars and buses
    mirror_bus = gate_bus(top, common, min(mirror_gates), max(mirror_gates), mirror.height)
    cascode_bus = gate_bus(top, common, min(cascode_gates), max(cascode_gates), cascode_y + cascode.height)
    if lv:
        # The mirror gate (IREF) and the cascode gate (ICASC) leave the array over the outer dummies.
        left_strap = (centres[0] - SIDE_STRAP / 2, centres[0] + SIDE_STRAP / 2)
        right_strap = (centres[-1] - SIDE_STRAP / 2, centres[-1] + SIDE_STRAP / 2)
        common.rect(top, "Metal1", left_strap[0], mirror_bus[0], mirror_bus[2], mirror_bus[1])
        common.rect(top, "Metal1", cascode_bus[2], cascode_bus[0], right_strap[1], cascode_bus[1])
        common.via_array(top, "Via1", left_strap[0], mirror_bus[0], left_strap[1], mirror_bus[1])
        common.via_array(top, "Via1", right_strap[0], cascode_bus[0], right_strap[1], cascode_bus[1])
        straps["IREF"].append((*left_strap, mirror_bus[0]))
        straps["ICASC"].append((*right_strap, cascode_bus[0]))
    else:
        # the stacked diode takes MID_IREF to the mirror gates and IREF to the cascode gates
        for slot, net in enumerate(slots):
            if net != "IREF":
                continue
            for x in mirror_drains[slot]:
                via_inside(top, common, "Via1", (x - mirror.strap / 2, x + mirror.strap / 2), mirror_bus)
        for left, right, _ in straps["IREF"]:
            via_inside(top, common, "Via1", (left, right), cascode_bus)

    # bias device in a hole of its own beside the cascode row
    if lv:
        hole = holes[1]
        x0 = hole[0] + RING_SIDE_GAP
        strips, span = bias.place(top, x0, cascode_y, False)
        top_y = cascode_y + bias.height
        drains = []
        for column, x in enumerate(strips):
            if column % 2:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, cascode_y + DRAIN_BOTTOM, x + STRIP_WIDTH / 2, top_y)
                common.via_array(top, "Via1", x - STRIP_WIDTH / 2, cascode_y, x + STRIP_WIDTH / 2, top_y)
                drains.append((x - bias.strap / 2, x + bias.strap / 2))
            else:
                common.rect(top, "Metal1", x - STRIP_WIDTH / 2, cascode_y + TIE_BAR[0], x + STRIP_WIDTH / 2, top_y)
        common.rect(top, "Metal1", hole[0], cascode_y + TIE_BAR[0], hole[2], cascode_y + TIE_BAR[1])
        left = min([span[0]] + [left for left, _ in drains])
        right = max([span[1]] + [right for _, right in drains])
        bus = gate_bus(top, common, span[0], span[1], top_y, bus_span=(left, right))
        for left, right in drains:
            via_inside(top, common, "Via1", (left, right), bus)
            straps["ICASC"].append((left, right, cascode_y))

    # One pSD box covers each pmos row. The PCells' own pSD boxes leave gaps under pSD.b (0.31 um) between
    # units at the narrowest gap.
    if kind == "pmos":
        for y0, height in ((0, mirror.height), (cascode_y, cascode.height)):
            common.rect(top, "pSD", centres[0] - slot_width / 2 - PSD_OVER[0], y0 - PSD_OVER[1],
                        centres[-1] + slot_width / 2 + PSD_OVER[0], y0 + height + PSD_OVER[1])

    # ring and rail
    ring = rings.ntap_ring if kind == "pmos" else rings.ptap_ring
    ring(top, holes, RING_WIDTH)
    common.rect(top, "Metal1", ring_inner[0], ring_inner[1], ring_inner[2], RAIL_TOP)
    common.label(top, "Metal1", rail, ring_outer[0] + RING_WIDTH / 2, ring_outer[1] + RING_WIDTH / 2)

    # port straps and tracks
    for net in nets:
        bottom, track_top = tracks[net]
        for left, right, start in straps[net]:
            common.rect(top, "Metal2", left, start, right, track_top)
            common.via_array(top, "Via2", left, bottom, right, track_top)
        left = min(left for left, _, _ in straps[net]) - TRACK_OVERHANG
        right = max(right for _, right, _ in straps[net]) + TRACK_OVERHANG
        common.rect(top, "Metal3", left, bottom, right, track_top)
        common.label(top, "Metal3", net, left + TRACK_OVERHANG / 2, (bottom + track_top) / 2)

    # middle tracks
    for net, bars in middle_bars.items():
        bottom, track_top = middle_tracks[net]
        common.rect(top, "Metal3", min(left for left, _ in bars), bottom, max(right for _, right in bars), track_top)

    return layout, top, slots


def dummy_gate(top, common, span, y0):
    """Gate contact below a dummy's Activ, under the rail or its tie bar."""
    left, right = span
    # A narrow dummy gate is widened below the Activ to hold one contact.
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    common.rect(top, "GatPoly", left, y0 + DUMMY_BAR[0], right, y0 + DUMMY_BAR[1])
    common.via_array(top, "Cont", left, y0 + DUMMY_CONTACTS[0], right, y0 + DUMMY_CONTACTS[1])


def gate_bus(top, common, left, right, activ_top, bus_span=None):
    """GatPoly bar with contacts over the fingers and a Metal1 bus on it; returns the bus (bottom, top, left, right)."""
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    common.rect(top, "GatPoly", left, activ_top + GATE_BAR[0], right, activ_top + GATE_BAR[1])
    common.via_array(top, "Cont", left, activ_top + GATE_BAR[0], right, activ_top + GATE_BAR[1])
    bus_left, bus_right = bus_span if bus_span else (left, right)
    bus_left, bus_right = min(bus_left, left), max(bus_right, right)
    common.rect(top, "Metal1", bus_left, activ_top + GATE_BUS[0], bus_right, activ_top + GATE_BUS[1])
    return activ_top + GATE_BUS[0], activ_top + GATE_BUS[1], bus_left, bus_right


def via_inside(top, common, via, strap, bus):
    """Vias where a vertical strap (left, right) crosses a bus (bottom, top, left, right)."""
    left, right = max(strap[0], bus[2]), min(strap[1], bus[3])
    if right > left:
        common.via_array(top, via, left, bus[0], right, bus[1])


def main(params_path, out_path):
    from ovate_cells.layout import common

    params = common.read_params("cascode_mirror", params_path, check_params)
    layout, top, slots = build(params, common)
    common.write_layout(layout, top, out_path, " ".join(slots))


if __name__ == "__main__":
    from ovate_cells.layout import common

    main(*common.script_arguments("cascode_mirror", globals()))

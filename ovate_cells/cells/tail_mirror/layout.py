import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import finger_problems, length_problems  # noqa: E402
from ovate_cells.layout.common import (  # noqa: E402
    STRIP_WIDTH, STRAP_MAX, UNIT_GAP, RAIL_TOP, RAIL_HEIGHT, DRAIN_BOTTOM, DUMMY_BAR, DUMMY_CONTACTS, GATE_BAR,
    GATE_BUS, RING_WIDTH, RING_SIDE_GAP, RING_TOP_GAP, TRACK_WIDTH, TRACK_SPACE, TRACK_GAP, TRACK_OVERHANG)

DUMMY = "DUMMY"
MODEL = "sg13_lv_nmos"

# GEOMETRY (um, y = 0 at the bottom of the units' Activ)
TRACK_WIDTH_MIN = 0.29      # one Via2 with its enclosure
ROW_SPACE = 0.4             # gate bus to the next row's rail
BUS_GAP = 0.5               # array to the innermost side bus
TIE_TOP = -0.9              # substrate tie under a rail, clear of the dummy gate bars


# ARRANGEMENT
def _check_dummies(dummies_per_end):
    if isinstance(dummies_per_end, bool) or not isinstance(dummies_per_end, int) or dummies_per_end < 1:
        raise ValueError(f"dummies_per_end = {dummies_per_end!r} must be a whole number of at least 1")


def _outward(units, odd):
    """Nets of one half of the units from the middle outward, and the net that takes the middle slot if any.

    A net with several units per half is spread evenly over the half, and IREF sits nearest the middle.
    """
    if not isinstance(units, dict) or not units:
        raise ValueError("units must map each net to its number of units")

    nets = sorted(units, key=lambda net: net != "IREF")
    placed = []
    middle = []
    for rank, net in enumerate(nets):
        count = units[net]
        if not isinstance(net, str) or not net or net in (DUMMY, "VSS"):
            raise ValueError(f"{net!r} cannot be the drain net of a unit")
        if not odd and (isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2):
            raise ValueError(f"units[{net!r}] = {count!r} must be an even whole number of at least 2")
        if odd and (isinstance(count, bool) or not isinstance(count, int) or count < 1):
            raise ValueError(f"units[{net!r}] = {count!r} must be a whole number of at least 1")
        if count % 2:
            middle.append(net)
        half = count // 2
        placed += [((index + 0.5) / half, rank, net) for index in range(half)]
    if len(middle) > 1:
        raise ValueError(f"{', '.join(middle)} have odd unit counts, and only one net can take the centre")

    return [net for _, _, net in sorted(placed)], middle


def arrangement(units, dummies_per_end):
    """Net of every slot, left to right, with DUMMY at both ends.

    The active slots read the same in both directions, so every net has its
    centroid at the middle of the row.
    """
    _check_dummies(dummies_per_end)
    outward, _ = _outward(units, odd=False)
    dummies = [DUMMY] * dummies_per_end
    return dummies + outward[::-1] + outward + dummies


def placement(units, rows, dummies_per_end):
    """Net of every slot, one list per row from the bottom, each left to right.

    One row is the arrangement above. With more rows the same sequence is folded
    into the rows line by line, which maps every slot onto its mirror image
    through the centre of the array, so every net has its centroid at the centre
    in x and in y. An odd count needs an odd number of rows and columns, and its
    net takes the centre slot. A ring of dummies, dummies_per_end deep, closes
    the array.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows = {rows!r} must be a whole number of at least 1")
    if rows == 1:
        return [arrangement(units, dummies_per_end)]

    _check_dummies(dummies_per_end)
    outward, middle = _outward(units, odd=True)
    total = sum(units.values())
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows evenly")
    columns = total // rows

    slots = outward[::-1] + middle + outward
    ends = [DUMMY] * dummies_per_end
    grid = [ends + slots[row * columns:(row + 1) * columns] + ends for row in range(rows)]
    border = [[DUMMY] * (columns + 2 * dummies_per_end) for _ in range(dummies_per_end)]
    return border + grid + border


def flipped(row, column, rows, columns):
    """Whether a unit of a multi-row array is mirrored, so that its image through the centre faces the other way."""
    return 2 * column > columns - 1 or (2 * column == columns - 1 and 2 * row > rows - 1)


def row_nets(row, nets):
    """Output nets with a unit in one row, in track order."""
    return [net for net in nets if net != "IREF" and net in row]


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
        grid = placement(params["units"], params.get("rows", 1), params["dummies_per_end"])
    except ValueError as error:
        grid = None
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
    problems += length_problems(l_um, MODEL) + finger_problems(w_um / ng, MODEL)

    # Every output in a row has its own Metal3 track over the units.
    if grid and len(grid) > 1 and not problems:
        nets = sorted(params["units"], key=lambda net: net != "IREF")
        tracks = max(len(row_nets(row, nets)) for row in grid)
        needed = tracks * (TRACK_WIDTH_MIN + TRACK_SPACE)
        if w_um / ng < needed - 1e-9:
            problems.append(f"finger width {w_um / ng:g} um cannot carry the {tracks} drain tracks of a row, "
                            f"which need {needed:g} um")
    return problems


# DRAWING
def draw_unit(top, unit, shape, x0, y0, mirrored, net, common):
    """One unit with its source and drain strips, and the gate tie of a dummy.

    Returns the x of its drain strips and the outer edges of its gates.
    """
    import pya

    unit_width, height, strips, fingers = shape
    if mirrored:
        trans = pya.Trans(pya.Trans.M90, common.snap(x0 + unit_width), common.snap(y0))
        place = lambda x: x0 + unit_width - x
    else:
        trans = pya.Trans(common.snap(x0), common.snap(y0))
        place = lambda x: x0 + x
    top.insert(pya.CellInstArray(unit.cell_index(), trans))

    drains = []
    for column, centre in enumerate(strips):
        x = place(centre)
        if net != DUMMY and column % 2:
            common.rect(top, "Metal1", x - STRIP_WIDTH / 2, y0 + DRAIN_BOTTOM, x + STRIP_WIDTH / 2, y0 + height)
            common.via_array(top, "Via1", x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y0 + height)
            drains.append(x)
        else:
            common.rect(top, "Metal1", x - STRIP_WIDTH / 2, y0 + RAIL_TOP - 0.05, x + STRIP_WIDTH / 2, y0 + height)

    edges = [place(edge) for finger in fingers for edge in finger]
    left, right = min(edges), max(edges)
    if net == DUMMY:
        # A narrow dummy gate is widened below the Activ to hold one contact.
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        common.rect(top, "GatPoly", left, y0 + DUMMY_BAR[0], right, y0 + DUMMY_BAR[1])
        common.via_array(top, "Cont", left, y0 + DUMMY_CONTACTS[0], right, y0 + DUMMY_CONTACTS[1])
    return drains, (left, right)


def build(params, common):
    import pya

    l_um = float(params["l_um"])
    w_um = float(params["w_unit_um"])
    ng = params["ng_unit"]
    grid = placement(params["units"], params.get("rows", 1), params["dummies_per_end"])
    nets = sorted(params["units"], key=lambda net: net != "IREF")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    unit = common.pcell(layout, "nmos", {"model": MODEL, "w": common.um_str(w_um),
                                         "l": common.um_str(l_um), "ng": str(ng)})
    activ, strips, fingers = common.mos_unit_geometry(unit)
    if len(activ) != 1 or len(strips) != ng + 1 or len(fingers) != ng or activ[0].left != 0 or activ[0].bottom != 0:
        common.fail(f"the nmos PCell drew {len(strips)} Metal1 strips and {len(fingers)} gates for ng={ng}")
    shape = (activ[0].right, activ[0].top, strips, fingers)

    # dimensions that follow the size
    finger_pitch = strips[1] - strips[0]
    strap = common.snap(min(STRAP_MAX, max(STRIP_WIDTH, 2 * finger_pitch - 0.5)) / 2) * 2e-3

    if len(grid) == 1:
        build_row(top, unit, shape, grid[0], nets, strap, common)
    else:
        build_array(top, unit, shape, grid, nets, strap, common)
    return layout, top, grid


def bottom_tracks(nets, ring_outer):
    tracks = {}
    for index, net in enumerate(nets):
        track_top = ring_outer[1] - TRACK_GAP - index * (TRACK_WIDTH + TRACK_SPACE)
        tracks[net] = (track_top - TRACK_WIDTH, track_top)
    return tracks


def outer(box):
    return (box[0] - RING_WIDTH, box[1] - RING_WIDTH, box[2] + RING_WIDTH, box[3] + RING_WIDTH)


def build_row(top, unit, shape, slots, nets, strap, common):
    from ovate_cells.layout import rings

    unit_width, height = shape[:2]

    # With an odd ng two drain straps face each other across the middle gap,
    # so the gap grows with the strap to keep M2.e.
    gap = max(UNIT_GAP, strap)
    step = unit_width + gap
    row_width = len(slots) * step - gap
    ring_inner = (-RING_SIDE_GAP, RAIL_TOP - RAIL_HEIGHT, row_width + RING_SIDE_GAP, height + GATE_BUS[1] + RING_TOP_GAP)
    ring_outer = outer(ring_inner)
    tracks = bottom_tracks(nets, ring_outer)

    # units and their source, drain and dummy gate wiring
    # Mirroring the right half keeps the row symmetric when ng is odd.
    drains = {net: [] for net in nets}
    gate_span = []
    for slot, net in enumerate(slots):
        unit_drains, edges = draw_unit(top, unit, shape, slot * step, 0, slot >= len(slots) // 2, net, common)
        if net != DUMMY:
            drains[net] += unit_drains
            gate_span += edges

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


def build_array(top, unit, shape, grid, nets, strap, common):
    from ovate_cells.layout import rings

    unit_width, height, _, fingers = shape
    rows, columns = len(grid), len(grid[0])

    # Only an odd ng puts drain straps at the unit edges.
    gap = max(UNIT_GAP, strap) if len(fingers) % 2 else UNIT_GAP
    step = unit_width + gap
    pitch = height + GATE_BUS[1] + ROW_SPACE + RAIL_HEIGHT - RAIL_TOP
    array_width = columns * step - gap

    # side buses left of the array, IREF innermost
    buses = {}
    for index, net in enumerate(nets):
        right = -BUS_GAP - index * (TRACK_WIDTH + TRACK_SPACE)
        buses[net] = (right - TRACK_WIDTH, right)
    ring_inner = (buses[nets[-1]][0] - RING_SIDE_GAP, RAIL_TOP - RAIL_HEIGHT, array_width + RING_SIDE_GAP,
                  (rows - 1) * pitch + height + GATE_BUS[1] + RING_TOP_GAP)
    ring_outer = outer(ring_inner)
    tracks = bottom_tracks(nets, ring_outer)
    reach = {net: tracks[net][1] for net in nets}
    enclosure = common.snap(rings.rules()["psd_enclosure"])

    for row, slots in enumerate(grid):
        y0 = row * pitch

        # units
        drains = {net: [] for net in nets}
        gate_span = []
        for column, net in enumerate(slots):
            mirrored = flipped(row, column, rows, columns)
            unit_drains, edges = draw_unit(top, unit, shape, column * step, y0, mirrored, net, common)
            if net != DUMMY:
                drains[net] += unit_drains
                gate_span += edges

        # VSS rail and substrate tie
        # The ring alone leaves the middle of an array more than 20 um from a tie (LU.b).
        rail_bottom = y0 + RAIL_TOP - RAIL_HEIGHT
        common.rect(top, "Metal1", ring_inner[0], rail_bottom, ring_inner[2], y0 + RAIL_TOP)
        tie = common.rect(top, "Activ", ring_inner[0], rail_bottom, ring_inner[2], y0 + TIE_TOP)
        top.shapes(common.layer(top, "pSD")).insert(tie.enlarged(enclosure, enclosure))
        common.via_array(top, "Cont", ring_inner[0], rail_bottom, ring_inner[2], y0 + TIE_TOP)
        if not gate_span:
            continue

        # gate bar, and the bus out to the IREF side bus
        gate_left, gate_right = min(gate_span), max(gate_span)
        bus_bottom, bus_top = y0 + height + GATE_BUS[0], y0 + height + GATE_BUS[1]
        common.rect(top, "GatPoly", gate_left, y0 + height + GATE_BAR[0], gate_right, y0 + height + GATE_BAR[1])
        common.via_array(top, "Cont", gate_left, y0 + height + GATE_BAR[0], gate_right, y0 + height + GATE_BAR[1])
        common.rect(top, "Metal1", buses["IREF"][0], bus_bottom, gate_right, bus_top)
        common.via_array(top, "Via1", buses["IREF"][0], bus_bottom, buses["IREF"][1], bus_top)
        reach["IREF"] = max(reach["IREF"], bus_top)

        # IREF drains to the gate bus
        for x in drains["IREF"]:
            common.rect(top, "Metal2", x - strap / 2, y0, x + strap / 2, bus_top)
            common.via_array(top, "Via1", x - strap / 2, bus_bottom, x + strap / 2, bus_top)

        # output drains to their tracks over the units
        outputs = row_nets(slots, nets)
        track_pitch = height / max(len(outputs), 1)
        track_width = min(TRACK_WIDTH, track_pitch - TRACK_SPACE)
        for index, net in enumerate(outputs):
            centre = y0 + (index + 0.5) * track_pitch
            bottom, track_top = centre - track_width / 2, centre + track_width / 2
            for x in drains[net]:
                common.rect(top, "Metal2", x - strap / 2, y0, x + strap / 2, y0 + height)
                common.via_array(top, "Via2", x - strap / 2, bottom, x + strap / 2, track_top)
            common.rect(top, "Metal3", buses[net][0], bottom, max(drains[net]) + TRACK_OVERHANG, track_top)
            common.via_array(top, "Via2", buses[net][0], bottom, buses[net][1], track_top)
            reach[net] = max(reach[net], track_top)

    # VSS ring
    rings.ptap_ring(top, [ring_inner], RING_WIDTH)
    common.label(top, "Metal1", "VSS", ring_outer[0] + RING_WIDTH / 2, ring_outer[1] + RING_WIDTH / 2)

    # side buses down to the port tracks under the ring
    for net in nets:
        bottom, track_top = tracks[net]
        common.rect(top, "Metal2", buses[net][0], bottom, buses[net][1], reach[net])
        common.via_array(top, "Via2", buses[net][0], bottom, buses[net][1], track_top)
        common.rect(top, "Metal3", ring_outer[0], bottom, ring_outer[2], track_top)
        common.label(top, "Metal3", net, ring_outer[0] + TRACK_OVERHANG / 2, (bottom + track_top) / 2)


def main(params_path, out_path):
    from ovate_cells.layout import common

    params = common.read_params("tail_mirror", params_path, check_params)
    layout, top, grid = build(params, common)
    common.write_layout(layout, top, out_path, " / ".join(" ".join(row) for row in grid))


if __name__ == "__main__":
    from ovate_cells.layout import common

    main(*common.script_arguments("tail_mirror", globals()))

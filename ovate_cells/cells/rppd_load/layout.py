import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import passive_problems  # noqa: E402

DUMMY = "DUMMY"
LOADS = ["OUT1", "OUT2"]
PORTS = ["VDD", *LOADS, "VSS"]
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
KEYS = ("cell", "model", "unit_w_um", "unit_l_um", "series", "parallel", "units_per_load", "dummies", "loads",
        "ports")

# GEOMETRY (um, y = 0 at the bottom of the resistor bodies)
UNIT_GAP = 0.4              # the SalBlock of neighbouring units abuts
TRACK_WIDTH = 1.03          # three rows of Via1
OUTPUT_TRACK_WIDTH = 0.7    # two rows
VIA_SIDE = 0.01             # V1.c, across the track
VIA_END = 0.05              # V1.c1 and M2.c1, along the track
TRACK_SPACE = 0.3
STUB_SPACE = 0.22           # M1.e, stubs wider than 0.3 um run side by side
RING_WIDTH = 0.62
RING_GAP = 0.4              # far track to the ring
RING_SIDE_GAP = 0.6         # PCell outline to the ring


# ARRANGEMENT
def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least {least}")


def arrangement(units_per_load, dummies, loads=LOADS):
    """Load of every unit from left to right, with DUMMY at both ends.

    The left half alternates the two loads and the right half mirrors it
    (ABAB...BABA, ABBA for two units a load), so both loads have their
    centroid at the middle of the row.
    """
    _whole("units_per_load", units_per_load, 2)
    if units_per_load % 2:
        raise ValueError(f"units_per_load = {units_per_load} is odd, and the row puts both loads on one centroid "
                         "only with an even count")
    _whole("dummies", dummies, 2)
    if dummies % 2:
        raise ValueError(f"dummies = {dummies} is odd, and the row needs the same number at both ends")
    half = [loads[index % 2] for index in range(units_per_load)]
    ends = [DUMMY] * (dummies // 2)
    return ends + half + half[::-1] + ends


def stages(slots, load, parallel):
    """Series stage (1 next to VDD) of every slot of one load.

    The load's units are taken from the outside in, one mirror pair after the
    other, and every `parallel` of them make one stage.
    """
    places = [slot for slot, name in enumerate(slots) if name == load]
    outside_in = [places[index // 2] if index % 2 == 0 else places[-1 - index // 2] for index in range(len(places))]
    return {slot: 1 + index // parallel for index, slot in enumerate(outside_in)}


def node(load, index, series):
    """Net between stage index and index + 1 of one load, as the schematic names it."""
    if index == 0:
        return "VDD"
    if index == series:
        return load
    return f"{load}_{index}"


def terminals(slots, series, parallel):
    """Nets of every active unit's (top, bottom) terminal, {slot: (top, bottom)}.

    Odd stages have their upper net on top and even stages at the bottom, so
    node k of a chain lies on top for an even k and at the bottom for an odd k.
    """
    nets = {}
    for load in LOADS:
        for slot, stage in stages(slots, load, parallel).items():
            upper, lower = node(load, stage - 1, series), node(load, stage, series)
            nets[slot] = (upper, lower) if stage % 2 else (lower, upper)
    return nets


def side_tracks(series):
    """Nets of the tracks above and below the row, from the row outward.

    Inner nodes come first, the ports last, and VDD is outermost on top.
    """
    top, bottom = [], []
    for index in range(1, series):
        side = top if index % 2 == 0 else bottom
        side += [node(load, index, series) for load in LOADS]
    (top if series % 2 == 0 else bottom).extend(LOADS)
    top.append("VDD")
    return top, bottom


# PARAMETERS
def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        return [f"missing {', '.join(missing)}"]

    problems = []
    if not isinstance(params["cell"], str) or not params["cell"]:
        problems.append("cell must be a name")
    if params["model"] != "rppd":
        problems.append(f"model {params['model']!r} is not drawn, only rppd")
    if params["loads"] != LOADS:
        problems.append(f"loads must be {' '.join(LOADS)}")
    if params["ports"] != PORTS:
        problems.append(f"ports must be {' '.join(PORTS)} in this order")
    try:
        _whole("series", params["series"], 1)
        _whole("parallel", params["parallel"], 1)
        if params["units_per_load"] != params["series"] * params["parallel"]:
            raise ValueError(f"units_per_load = {params['units_per_load']!r} is not series x parallel = "
                             f"{params['series'] * params['parallel']}")
        arrangement(params["units_per_load"], params["dummies"])
    except ValueError as error:
        problems.append(str(error))
    w_um, l_um = params["unit_w_um"], params["unit_l_um"]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (w_um, l_um)):
        return problems + ["unit_w_um and unit_l_um must be numbers"]
    return problems + passive_problems("rppd", w_um, l_um)


# DRAWING
def unit_geometry(cell, common):
    """Outline, resistor body and the two terminal bars (bottom, top) of the PCell, in um."""
    import pya

    def boxes(layer):
        region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
        return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                      key=lambda box: box.bottom)

    return cell.dbbox(), boxes(POLYRES), boxes(common.LAYERS["Metal1"])


def build(params, common):
    import pya

    from ovate_cells.layout import rings

    w_um, l_um = float(params["unit_w_um"]), float(params["unit_l_um"])
    series, parallel = params["series"], params["parallel"]
    slots = arrangement(params["units_per_load"], params["dummies"])

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    unit = common.pcell(layout, "rppd", {"w": common.um_str(w_um), "l": common.um_str(l_um), "b": 0})
    outline, bodies, bars = unit_geometry(unit, common)
    body = bodies[0] if len(bodies) == 1 else None
    if (body is None or len(bars) != 2 or abs(body.left) > 1e-6 or abs(body.bottom) > 1e-6
            or abs(body.width() - w_um) > 1e-6 or abs(body.height() - l_um) > 1e-6):
        common.fail(f"rppd_load: the rppd PCell drew {len(bodies)} bodies and {len(bars)} Metal1 bars "
                    f"for w={w_um:g} l={l_um:g}, not one {w_um:g} x {l_um:g} um body with two bars")
    bottom_bar, top_bar = bars

    step = w_um + UNIT_GAP
    stub_width = step - STUB_SPACE
    row_width = len(slots) * step - UNIT_GAP
    active = [slot for slot, name in enumerate(slots) if name != DUMMY]
    stub_left = (w_um - stub_width) / 2
    active_span = (active[0] * step + stub_left, active[-1] * step + stub_left + stub_width)

    # tracks
    above, below = side_tracks(series)
    # The output tracks stay at two rows of Via1 to hold down the output capacitance, as they run
    # across the whole cell. VDD and the inner nodes take three.
    tracks = {}
    start = top_bar.top
    for net in above:
        width = OUTPUT_TRACK_WIDTH if net in LOADS else TRACK_WIDTH
        tracks[net] = (start, start + width)
        start += width + TRACK_SPACE
    start = bottom_bar.bottom
    for net in below:
        width = OUTPUT_TRACK_WIDTH if net in LOADS else TRACK_WIDTH
        tracks[net] = (start - width, start)
        start -= width + TRACK_SPACE
    far_top = tracks[above[-1]][1]
    far_bottom = tracks[below[-1]][0]

    ring_inner = (outline.left - RING_SIDE_GAP, far_bottom - RING_GAP,
                  (len(slots) - 1) * step + outline.right + RING_SIDE_GAP, far_top + RING_GAP)
    ring_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH,
                  ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)

    # units and their terminal stubs
    # Every active stub runs to the far track of its side, so both loads see the same Metal1
    # whatever the track order. Dummy stubs run on into the ring.
    nets = terminals(slots, series, parallel)
    for slot, name in enumerate(slots):
        x0 = slot * step
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(common.snap(x0), 0)))
        left, right = x0 + stub_left, x0 + stub_left + stub_width
        if name == DUMMY:
            middle_bottom = ring_inner[1] - RING_WIDTH / 2
            middle_top = ring_inner[3] + RING_WIDTH / 2
            common.rect(top, "Metal1", left, middle_bottom, right, bottom_bar.top)
            common.rect(top, "Metal1", left, top_bar.bottom, right, middle_top)
            continue
        common.rect(top, "Metal1", left, far_bottom, right, bottom_bar.top)
        common.rect(top, "Metal1", left, top_bar.bottom, right, far_top)
        for net in nets[slot]:
            low, high = tracks[net]
            common.via_array(top, "Via1", left + VIA_END - VIA_SIDE, low, right - VIA_END + VIA_SIDE, high,
                             enc=VIA_SIDE)

    # The PCell's pSD and EXTBlock end 0.18 um past the body, which leaves notches under pSD.b and
    # EXTB.b between units, so one box of each covers the row.
    for layer in (common.LAYERS["pSD"], EXTBLOCK):
        implant = pya.Region(unit.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)
        box = pya.DBox(implant.left, implant.bottom, (len(slots) - 1) * step + implant.right, implant.top)
        top.shapes(layout.layer(*layer)).insert(box)

    # tracks, the ports across the whole cell and the inner nodes across the active units
    axis = row_width / 2
    for net, (low, high) in tracks.items():
        if net in PORTS:
            common.rect(top, "Metal2", ring_outer[0], low, ring_outer[2], high)
            common.label(top, "Metal2", net, axis, (low + high) / 2)
        else:
            common.rect(top, "Metal2", active_span[0], low, active_span[1], high)

    # VSS ring
    rings.ptap_ring(top, [ring_inner], RING_WIDTH)
    common.label(top, "Metal1", "VSS", ring_outer[0] + RING_WIDTH / 2, ring_outer[1] + RING_WIDTH / 2)
    return layout, top, slots


def main(params_path, out_path):
    from ovate_cells.layout import common

    params = common.read_params("rppd_load", params_path, check_params)
    layout, top, slots = build(params, common)
    common.write_layout(layout, top, out_path, " ".join(slots))


if __name__ == "__main__":
    from ovate_cells.layout import common

    main(*common.script_arguments("rppd_load", globals()))

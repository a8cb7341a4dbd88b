import json
import subprocess
import sys
from collections import Counter

import pytest

from conftest import KLAYOUT_ENV, ROOT, run_layout_script
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.rppd_load.layout import (DUMMY, LOADS, OUTPUT_TRACK_WIDTH, STUB_SPACE, TRACK_WIDTH, UNIT_GAP,
                                                arrangement, check_params, node, side_tracks, stages, terminals)
from ovate_cells.checks.layout import check
from ovate_cells.checks.rppd_load import NSD, POLYRES, SALBLOCK
from ovate_cells.layout.common import LAYERS

SCRIPT = ROOT / "ovate_cells" / "cells" / "rppd_load" / "layout.py"
CASES = {params["cell"]: params for params in load_cases(ROOT / "tests" / "cases" / "primitives" / "rppd_load.toml")}
CASE = "[[rppd_load]]\nname = \"{name}\"\nunit_w_um = 1.0\nunit_l_um = {l}\nseries = {series}\nparallel = {parallel}\n"

# SYNTHETIC GEOMETRY (nm)
WIDTH = 1000
LENGTH = 2000
PITCH = 1400
BAR = (130, 430)            # terminal bar, beyond the body ends
TRACK_PITCH = 800
RING_MARGIN = 1000


# ARRANGEMENT
@pytest.mark.parametrize("units, dummies, row", [
    (2, 2, "D A B B A D"),
    (4, 2, "D A B A B B A B A D"),
    (6, 4, "D D A B A B A B B A B A B A D D"),
], ids=["abba", "four", "wide"])
def test_arrangement(units, dummies, row):
    names = {"D": DUMMY, "A": "OUT1", "B": "OUT2"}
    assert arrangement(units, dummies) == [names[letter] for letter in row.split()]


@pytest.mark.parametrize("units", [2, 4, 6, 8, 12])
@pytest.mark.parametrize("dummies", [2, 4])
def test_arrangement_centroids_coincide(units, dummies):
    slots = arrangement(units, dummies)
    assert slots == slots[::-1] and slots[:dummies // 2] == [DUMMY] * (dummies // 2)
    for load in LOADS:
        places = [slot for slot, name in enumerate(slots) if name == load]
        assert len(places) == units
        assert sum(places) / units == pytest.approx((len(slots) - 1) / 2)


@pytest.mark.parametrize("units, dummies, says", [
    (3, 2, "units_per_load = 3 is odd"),
    (1, 2, "units_per_load = 1 must be a whole number of at least 2"),
    (0, 2, "units_per_load = 0"),
    (True, 2, "units_per_load = True"),
    (2.0, 2, "units_per_load = 2.0"),
    (2, 3, "dummies = 3 is odd"),
    (2, 0, "dummies = 0 must be a whole number of at least 2"),
    (2, "2", "dummies = '2'"),
], ids=["odd", "one", "zero", "bool", "float", "odd_dummies", "no_dummies", "garbled_dummies"])
def test_arrangement_refuses(units, dummies, says):
    with pytest.raises(ValueError, match=says):
        arrangement(units, dummies)


@pytest.mark.parametrize("series, parallel", [(2, 1), (3, 2), (1, 2), (4, 1), (2, 3), (5, 2)])
def test_terminals_rebuild_the_schematic(series, parallel):
    slots = arrangement(series * parallel, 2)
    nets = terminals(slots, series, parallel)
    above, below = side_tracks(series)
    assert len(set(above + below)) == len(above + below)
    for load in LOADS:
        drawn = Counter(frozenset(nets[slot]) for slot, name in enumerate(slots) if name == load)
        chain = Counter({frozenset((node(load, stage - 1, series), node(load, stage, series))): parallel
                         for stage in range(1, series + 1)})
        assert drawn == chain
        assert sorted(Counter(stages(slots, load, parallel).values()).items()) == \
            [(stage, parallel) for stage in range(1, series + 1)]
    for upper, lower in nets.values():
        assert upper in above and lower in below


def test_stages_pair_from_the_outside_in():
    slots = arrangement(6, 4)
    assert stages(slots, "OUT1", 2) == {2: 1, 13: 1, 4: 2, 11: 2, 6: 3, 9: 3}
    assert stages(slots, "OUT2", 2) == {3: 1, 12: 1, 5: 2, 10: 2, 7: 3, 8: 3}


# CASES
def test_cases_keep_the_vco_loads():
    assert set(CASES) >= {"rppd_ring", "rppd_buffer"}
    assert len({(params["unit_w_um"], params["unit_l_um"]) for params in CASES.values()}) >= 2
    assert all(not check_params(params) for params in CASES.values())


@pytest.mark.parametrize("series, parallel", [(3, 1), (1, 1), (3, 3)])
def test_odd_unit_count_names_the_case(series, parallel, tmp_path):
    path = tmp_path / "rppd_load.toml"
    path.write_text(CASE.format(name="rppd_odd", l=2.0, series=series, parallel=parallel))
    with pytest.raises(CaseError, match=rf"case 'rppd_odd'.*{series} x {parallel} = {series * parallel} units a "
                                        r"load is odd"):
        load_cases(path)


@pytest.mark.parametrize("length, ok", [(0.495, False), (0.5, True)])
def test_short_unit_names_the_case(length, ok, tmp_path):
    path = tmp_path / "rppd_load.toml"
    path.write_text(CASE.format(name="rppd_short", l=length, series=2, parallel=1))
    if ok:
        assert load_cases(path)[0]["unit_l_um"] == 0.5
        return
    with pytest.raises(CaseError, match=r"case 'rppd_short'.*rppd L = 0.495 um is under 0.5 um"):
        load_cases(path)


# SCRIPT
def run_script(params, folder, name="params.json"):
    return run_layout_script(SCRIPT, params, folder, name)


def read_units(gds):
    """Body boxes (um) of every placed unit, left to right."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in bodies.each()), key=lambda box: box.left)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cells = {}
    for cell, params in CASES.items():
        folder = tmp_path_factory.mktemp(cell)
        result = run_script(params, folder)
        assert result.returncode == 0, result.stderr
        (folder / "cell.json").write_text(json.dumps(params))
        cells[cell] = (folder / "out.gds", folder / "cell.json", result.stdout)
    return cells


@pytest.mark.parametrize("cell", sorted(CASES))
def test_drawn_units(cell, drawn):
    params = CASES[cell]
    gds, _, stdout = drawn[cell]
    assert stdout.startswith(f"{cell}: {' '.join(arrangement(params['units_per_load'], params['dummies']))}; ")
    bodies = read_units(gds)
    assert len(bodies) == 2 * params["units_per_load"] + params["dummies"]
    for box in bodies:
        assert (round(box.width(), 3), round(box.height(), 3)) == (params["unit_w_um"], params["unit_l_um"])
        assert box.bottom == 0


@pytest.mark.parametrize("cell", sorted(CASES))
def test_check_passes_on_every_case(cell, drawn):
    gds, json_file, _ = drawn[cell]
    results = {result.text: result.ok for result in check(gds, json_file)}
    assert all(results.values()), results
    units = CASES[cell]["units_per_load"]
    assert f"unit count OUT1={units} OUT2={units} (parameters {units})" in results
    assert "centroid OUT1 against OUT2 dx=0.000 dy=0.000 um (limit 0.005 um)" in results
    assert f"ring encloses {2 * units + CASES[cell]['dummies']} of {2 * units + CASES[cell]['dummies']} rppd units" \
        in results


@pytest.mark.parametrize("cell", sorted(CASES))
def test_equal_wire_to_both_loads(cell, drawn):
    import klayout.db as db

    params = CASES[cell]
    slots = arrangement(params["units_per_load"], params["dummies"])
    layout = db.Layout()
    layout.read(str(drawn[cell][0]))
    top = layout.top_cell()
    bodies = read_units(drawn[cell][0])

    # Metal1 stubs of every active unit, top and bottom
    stubs = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1"])).each():
        if shape.is_box():
            box = shape.box.to_dtype(layout.dbu)
            slot = next(index for index, body in enumerate(bodies) if body.left <= box.center().x <= body.right)
            stubs.setdefault(slot, []).append((round(box.width(), 3), round(box.height(), 3)))
    drawn_stubs = {tuple(sorted(stubs[slot])) for slot, name in enumerate(slots) if name != DUMMY}
    assert len(drawn_stubs) == 1 and len(next(iter(drawn_stubs))) == 2

    # port tracks on Metal2, one length for all
    tracks = db.Region(top.shapes(layout.layer(*LAYERS["Metal2"])))
    lengths = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal2.label"])).each():
        point = shape.text.trans.disp
        track = tracks.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert track.count() == 1
        lengths[shape.text.string] = track.bbox().width()
    assert set(lengths) == {"VDD", *LOADS} and len(set(lengths.values())) == 1


# WIRING
# Magic's extraction takes 9 ohm for each Via1 cut, so the cut count sets much of the wire in series with a load.
def read_wiring(gds, params):
    """Track of every net as (bottom, top), the Metal1 stubs left to right and the Via1 cuts, all in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def boxes(name):
        return [shape.box.to_dtype(layout.dbu) for shape in top.shapes(layout.layer(*LAYERS[name])).each()
                if shape.is_box()]

    above, below = side_tracks(params["series"])
    tracks = boxes("Metal2")
    upper = sorted((box for box in tracks if box.bottom > 0), key=lambda box: box.bottom)
    lower = sorted((box for box in tracks if box.top < 0), key=lambda box: -box.top)
    assert len(upper) == len(above) and len(lower) == len(below)
    spans = {net: (box.bottom, box.top) for net, box in [*zip(above, upper), *zip(below, lower)]}
    stubs = sorted((box for box in boxes("Metal1") if box.top > params["unit_l_um"]), key=lambda box: box.left)
    return spans, stubs, boxes("Via1")


@pytest.mark.parametrize("cell", sorted(CASES))
def test_via_cuts_per_connection(cell, drawn):
    params = CASES[cell]
    slots = arrangement(params["units_per_load"], params["dummies"])
    spans, stubs, cuts = read_wiring(drawn[cell][0], params)
    assert len(stubs) == len(slots)
    for net, (low, high) in spans.items():
        assert round(high - low, 3) == (OUTPUT_TRACK_WIDTH if net in LOADS else TRACK_WIDTH)

    found = Counter()
    for cut in cuts:
        slot = next(index for index, stub in enumerate(stubs) if stub.left <= cut.center().x <= stub.right)
        net = next(net for net, (low, high) in spans.items() if low <= cut.center().y <= high)
        found[slot, net] += 1
    nets = terminals(slots, params["series"], params["parallel"])
    columns = {1.0: 3, 2.0: 5}[params["unit_w_um"]]
    expected = Counter({(slot, net): columns * (2 if net in LOADS else 3) for slot in nets for net in nets[slot]})
    assert found == expected

    # both loads through the same cuts, stage by stage
    per_stage = {load: sorted((stages(slots, load, params["parallel"])[slot], count)
                              for (slot, _), count in found.items() if slots[slot] == load) for load in LOADS}
    assert per_stage["OUT1"] == per_stage["OUT2"]


@pytest.mark.parametrize("cell", sorted(CASES))
def test_stubs_at_wide_metal_space(cell, drawn):
    _, stubs, _ = read_wiring(drawn[cell][0], CASES[cell])
    gaps = {round(right.left - left.right, 3) for left, right in zip(stubs, stubs[1:])}
    assert gaps == {STUB_SPACE}
    assert {round(stub.width(), 3) for stub in stubs} == {round(CASES[cell]["unit_w_um"] + UNIT_GAP - STUB_SPACE, 3)}


def test_script_without_arguments_fails():
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=KLAYOUT_ENV, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0
    assert "ERROR: rppd_load: give -rd params=CELL.json -rd out=CELL.gds" in result.stderr


def _ring(**changes):
    return {**CASES["rppd_ring"], **changes}


@pytest.mark.parametrize("params, says", [
    (None, "cannot read"),
    ('{"cell": "rppd_ring", ', "cannot read"),
    ("[1, 2]", "does not hold a parameter map"),
    (_ring(unit_l_um=0.495), "case 'rppd_ring': rppd L = 0.495 um is under 0.5 um"),
    (_ring(unit_w_um=0.495), "rppd W = 0.495 um is under 0.5 um"),
    (_ring(unit_l_um=1.552), "rppd L = 1.552 um is not a multiple of 5 nm"),
    (_ring(unit_l_um="1.555"), "unit_w_um and unit_l_um must be numbers"),
    (_ring(series=3, units_per_load=3), "units_per_load = 3 is odd"),
    (_ring(units_per_load=4), "units_per_load = 4 is not series x parallel = 2"),
    (_ring(series=0, units_per_load=0), "series = 0 must be a whole number of at least 1"),
    (_ring(dummies=3), "dummies = 3 is odd"),
    (_ring(model="rhigh"), "model 'rhigh' is not drawn"),
    (_ring(ports=["VDD", "OUT2", "OUT1", "VSS"]), "ports must be VDD OUT1 OUT2 VSS in this order"),
    (_ring(loads=["OUT1"]), "loads must be OUT1 OUT2"),
    ({key: value for key, value in CASES["rppd_ring"].items() if key != "unit_l_um"}, "missing unit_l_um"),
], ids=["missing", "garbled", "not_a_map", "l_0.495", "w_0.495", "l_off_grid", "l_text", "odd_units",
        "units_not_product", "no_series", "odd_dummies", "model", "ports", "loads", "no_length"])
def test_script_refuses(params, says, tmp_path):
    result = run_script(params, tmp_path)
    assert result.returncode != 0
    assert "ERROR: rppd_load" in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_script_draws_the_smallest_unit(tmp_path):
    params = _ring(unit_w_um=0.5, unit_l_um=0.5)
    result = run_script(params, tmp_path)
    assert result.returncode == 0, result.stderr
    (tmp_path / "cell.json").write_text(json.dumps(params))
    results = {result.text: result.ok for result in check(tmp_path / "out.gds", tmp_path / "cell.json")}
    assert all(results.values()), results


# PATCHED LAYOUTS
def patched(drawn, cell, folder, move=None, remove=()):
    """The drawn cell with one unit instance moved by (slot, dx, dy) nm and the instances of the slots in
    remove left out."""
    import klayout.db as db

    gds, json_file, _ = drawn[cell]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    instances = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    if move:
        slot, dx, dy = move
        instance = instances[slot]
        instance.trans = db.Trans(instance.trans.disp + db.Vector(dx, dy))
    for slot in remove:
        instances[slot].delete()
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "patched.gds"))
    return {result.text: result.ok for result in check(folder / "patched.gds", json_file)}


def centroid_line(results):
    found = [(text, ok) for text, ok in results.items() if text.startswith("centroid")]
    assert len(found) == 1, results
    return found[0]


# Moving one of a load's n units by d moves its centroid by d / n: 5 nm is one grid step, 10 nm two.
@pytest.mark.parametrize("cell", ["rppd_ring", "rppd_wide"])
@pytest.mark.parametrize("load, sign", [("OUT1", 1), ("OUT2", -1)])
@pytest.mark.parametrize("steps, axis", [(1, 0), (2, 0), (1, 1), (2, 1)], ids=["x1", "x2", "y1", "y2"])
def test_moved_unit(cell, load, sign, steps, axis, drawn, tmp_path):
    params = CASES[cell]
    slots = arrangement(params["units_per_load"], params["dummies"])
    slot = slots.index(load)
    distance = 5 * steps * params["units_per_load"]
    results = patched(drawn, cell, tmp_path, move=(slot, distance * (1 - axis), distance * axis))
    offset = f"{sign * steps * 5 / 1000:.3f}"
    figures = (offset, "0.000") if axis == 0 else ("0.000", offset)
    assert centroid_line(results) == (f"centroid OUT1 against OUT2 dx={figures[0]} dy={figures[1]} um "
                                      f"(limit 0.005 um)", steps == 1)
    assert all(ok for text, ok in results.items() if not text.startswith("centroid"))


@pytest.mark.parametrize("cell", ["rppd_ring", "rppd_wide"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_end_dummy_removed(cell, end, drawn, tmp_path):
    params = CASES[cell]
    slots = arrangement(params["units_per_load"], params["dummies"])
    per_end = params["dummies"] // 2
    ends = "OUT1 DUMMY" if end == "left" else "DUMMY OUT1"
    for removed in range(1, per_end + 1):
        gone = range(removed) if end == "left" else range(len(slots) - removed, len(slots))
        results = patched(drawn, cell, tmp_path / str(removed), remove=gone)
        rows = [(text, ok) for text, ok in results.items() if text.startswith("dummies")]
        assert len(rows) == 1 and rows[0][0].startswith("dummies row 1 y=")
        # a dummy left behind the removed ones still closes the row
        assert rows[0][0].endswith(f" um ends {'DUMMY DUMMY' if removed < per_end else ends}")
        assert rows[0][1] is (removed < per_end)
        assert results["centroid OUT1 against OUT2 dx=0.000 dy=0.000 um (limit 0.005 um)"]


# SYNTHETIC LAYOUTS
class Drawing:
    """A flat cell of rppd units drawn with the layers the check reads."""

    def __init__(self):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("synthetic")
        self.depth = {"top": 0, "bottom": 0}

    def box(self, layer, x0, y0, x1, y1):
        layer = LAYERS[layer] if isinstance(layer, str) else layer
        self.cell.shapes(self.layout.layer(*layer)).insert(self.db.Box(x0, y0, x1, y1))

    def text(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.db.Text(text, self.db.Trans(x, y)))

    def bar(self, x, y, side):
        """Terminal bar of the unit at (x, y) on one side, as a box."""
        if side == "bottom":
            return x + 20, y - BAR[1], x + WIDTH - 20, y - BAR[0]
        return x + 20, y + LENGTH + BAR[0], x + WIDTH - 20, y + LENGTH + BAR[1]

    def unit(self, x, y=0, implant="pSD"):
        self.box(POLYRES, x, y, x + WIDTH, y + LENGTH)
        self.box(SALBLOCK, x - 200, y, x + WIDTH + 200, y + LENGTH)
        self.box(implant, x - 180, y - 610, x + WIDTH + 180, y + LENGTH + 610)
        for side in ("bottom", "top"):
            head = (y - BAR[1], y) if side == "bottom" else (y + LENGTH, y + LENGTH + BAR[1])
            self.box("GatPoly", x, head[0], x + WIDTH, head[1])
            x0, y0, x1, y1 = self.bar(x, y, side)
            self.box("Cont", x0 + 50, y0 + 70, x0 + 210, y0 + 230)
            self.box("Metal1", x0, y0, x1, y1)

    def label(self, x, y, side, net):
        x0, y0, x1, y1 = self.bar(x, y, side)
        self.text("Metal1.label", net, (x0 + x1) // 2, (y0 + y1) // 2)

    def short(self, x, y=0):
        self.box("Metal1", x + 20, y - BAR[1], x + WIDTH - 20, y + LENGTH + BAR[1])

    def join(self, places, side):
        """A Metal2 track on one side of the row with a Metal1 stub from each (x, y) unit's bar."""
        self.depth[side] += TRACK_PITCH
        edges = []
        for x, y in places:
            x0, y0, x1, y1 = self.bar(x, y, side)
            track = y0 - self.depth[side] if side == "bottom" else y1 + self.depth[side]
            self.box("Metal1", x0, min(y0, track), x1, max(y1, track + 300))
            self.box("Via1", x0 + 50, track + 50, x0 + 240, track + 240)
            edges.append((x0, x1, track))
        self.box("Metal2", min(edge[0] for edge in edges), edges[0][2], max(edge[1] for edge in edges),
                 edges[0][2] + 300)

    def ring(self):
        from ovate_cells.layout import rings

        box = self.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        outer = rings.ptap_ring(self.cell, [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)],
                                0.62)
        self.text("Metal1.label", "VSS", int(outer[0] * 1000) + 310, int(outer[1] * 1000) + 310)

    def write(self, folder, params):
        folder.mkdir(parents=True, exist_ok=True)
        gds, json_file = folder / "cell.gds", folder / "cell.json"
        self.layout.write(str(gds))
        json_file.write_text(json.dumps(dict(params, cell=self.cell.name)))
        return gds, json_file


def pair(series=2, parallel=1, dummies=2, shifts=None, skip=(), ring=True):
    """A synthetic load pair placed and connected as the generator's arrangement, with a load's units
    shifted by (dx, dy) nm and the slots in skip left out."""
    shifts = shifts or {}
    slots = arrangement(series * parallel, dummies)
    nets = terminals(slots, series, parallel)
    drawing = Drawing()
    inner = {}
    for slot, name in enumerate(slots):
        if slot in skip:
            continue
        dx, dy = shifts.get(name, (0, 0))
        x, y = slot * PITCH + dx, dy
        drawing.unit(x, y)
        if name == DUMMY:
            drawing.short(x, y)
            drawing.label(x, y, "top", "VSS")
            continue
        for net, side in zip(nets[slot], ("top", "bottom")):
            if net in ("VDD", *LOADS):
                drawing.label(x, y, side, net)
            else:
                inner.setdefault((net, side), []).append((slot * PITCH, 0))
    for (_, side), places in sorted(inner.items()):
        drawing.join(places, side)
    if ring:
        drawing.ring()
    return drawing


def params_of(series=2, parallel=1, dummies=2):
    return {"kind": "rppd_load", "loads": list(LOADS), "units_per_load": series * parallel, "dummies": dummies,
            "ports": ["VDD", *LOADS, "VSS"]}


def run_check(drawing, tmp_path, params=None):
    gds, json_file = drawing.write(tmp_path, params or params_of())
    return {result.text: result.ok for result in check(gds, json_file)}


@pytest.mark.parametrize("series, parallel", [(2, 1), (4, 1), (3, 2), (1, 2)])
def test_synthetic_pair_passes(series, parallel, tmp_path):
    results = run_check(pair(series, parallel), tmp_path, params_of(series, parallel))
    assert all(results.values()), results
    units = series * parallel
    assert f"units {2 * units + 2}: {units} OUT1, {units} OUT2, 2 dummies, 0 other" in results
    assert "centroid OUT1 against OUT2 dx=0.000 dy=0.000 um (limit 0.005 um)" in results
    assert "dummies row 1 y=1.000 um ends DUMMY DUMMY" in results


@pytest.mark.parametrize("shifts, ok", [
    ({"OUT1": (5, 0)}, True),
    ({"OUT2": (5, 0)}, True),
    ({"OUT1": (-5, 0)}, True),
    ({"OUT1": (10, 0)}, False),
    ({"OUT2": (10, 0)}, False),
    ({"OUT1": (5, 0), "OUT2": (-5, 0)}, False),
    ({"OUT1": (-5, 0), "OUT2": (5, 0)}, False),
    ({"OUT1": (0, 5)}, True),
    ({"OUT2": (0, -5)}, True),
    ({"OUT1": (0, 10)}, False),
    ({"OUT2": (0, -10)}, False),
    ({"OUT1": (0, 5), "OUT2": (0, -5)}, False),
    ({"OUT1": (0, -5), "OUT2": (0, 5)}, False),
], ids=["out1_+x1", "out2_+x1", "out1_-x1", "out1_+x2", "out2_+x2", "out1_+x1_out2_-x1", "out1_-x1_out2_+x1",
        "out1_+y1", "out2_-y1", "out1_+y2", "out2_-y2", "out1_+y1_out2_-y1", "out1_-y1_out2_+y1"])
def test_centroid_one_grid_step(shifts, ok, tmp_path):
    results = run_check(pair(shifts=shifts), tmp_path)
    offset = [shifts.get("OUT1", (0, 0))[axis] - shifts.get("OUT2", (0, 0))[axis] for axis in (0, 1)]
    assert centroid_line(results) == (f"centroid OUT1 against OUT2 dx={offset[0] / 1000 + 0.0:.3f} "
                                      f"dy={offset[1] / 1000 + 0.0:.3f} um (limit 0.005 um)", ok)
    assert all(passed for text, passed in results.items() if not text.startswith("centroid"))


@pytest.mark.parametrize("extra, counts", [("OUT1", "OUT1=3 OUT2=2"), ("OUT2", "OUT1=2 OUT2=3")])
def test_unequal_unit_counts_fail(extra, counts, tmp_path):
    drawing = pair(ring=False)
    # one more unit between VDD and the load, inside the ring and under the row
    x, y = 2 * PITCH, -6000
    drawing.unit(x, y)
    drawing.label(x, y, "top", "VDD")
    drawing.label(x, y, "bottom", extra)
    drawing.ring()
    results = run_check(drawing, tmp_path)
    assert results[f"unit count {counts} (parameters 2)"] is False


def test_unit_count_against_parameters(tmp_path):
    results = run_check(pair(), tmp_path, dict(params_of(), units_per_load=4))
    assert results["unit count OUT1=2 OUT2=2 (parameters 4)"] is False


@pytest.mark.parametrize("skip, ends", [((0,), "OUT1 DUMMY"), ((5,), "DUMMY OUT1")], ids=["left", "right"])
def test_synthetic_end_dummy_missing(skip, ends, tmp_path):
    results = run_check(pair(skip=skip), tmp_path)
    assert results[f"dummies row 1 y=1.000 um ends {ends}"] is False


def test_shorted_unit_is_reported(tmp_path):
    drawing = pair(ring=False)
    drawing.short(4 * PITCH)
    drawing.ring()
    results = run_check(drawing, tmp_path)
    assert results["unit at (6.100, 1.000) um: both ends on one net (OUT1)"] is False
    assert results["units 6: 1 OUT1, 2 OUT2, 2 dummies, 1 other"] is False


def test_two_load_labels_on_one_net(tmp_path):
    drawing = pair(ring=False)
    drawing.label(4 * PITCH, 0, "top", "OUT2")
    drawing.ring()
    failed = [text for text, ok in run_check(drawing, tmp_path).items() if not ok]
    assert "unit at (6.100, 1.000) um: an end net carries several labels (OUT1,OUT2)" in failed, failed


def test_unit_reaching_no_load(tmp_path):
    drawing = pair(ring=False)
    drawing.unit(2 * PITCH, -6000)
    drawing.label(2 * PITCH, -6000, "top", "VDD")
    drawing.ring()
    results = run_check(drawing, tmp_path)
    assert results["unit at (3.300, -5.000) um: it reaches neither OUT1 nor OUT2"] is False


def test_rhigh_is_not_an_rppd_unit(tmp_path):
    drawing = pair(ring=False)
    drawing.unit(2 * PITCH, -6000, implant=NSD)
    drawing.box("pSD", 2 * PITCH, -6000, 2 * PITCH + WIDTH, -4000)
    drawing.ring()
    results = run_check(drawing, tmp_path)
    assert "units 6: 2 OUT1, 2 OUT2, 2 dummies, 0 other" in results


def test_unit_outside_the_ring(tmp_path):
    drawing = pair()
    drawing.unit(20 * PITCH, 0)
    drawing.short(20 * PITCH)
    drawing.label(20 * PITCH, 0, "top", "VSS")
    results = run_check(drawing, tmp_path)
    assert results["ring encloses 6 of 7 rppd units"] is False


# COMMAND LINE
def run_cli(gds, params):
    return subprocess.run([sys.executable, "-m", "ovate_cells.checks.layout", str(gds), str(params)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli_passes(drawn):
    gds, json_file, _ = drawn["rppd_ring"]
    result = run_cli(gds, json_file)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "centroid OUT1 against OUT2 dx=0.000 dy=0.000 um (limit 0.005 um) pass" in lines
    assert all(line.endswith(" pass") for line in lines)


def test_cli_fails_on_a_moved_unit(tmp_path):
    gds, json_file = pair(shifts={"OUT2": (0, 10)}).write(tmp_path, params_of())
    result = run_cli(gds, json_file)
    assert result.returncode == 1
    assert "centroid OUT1 against OUT2 dx=0.000 dy=-0.010 um (limit 0.005 um) fail" in result.stdout.splitlines()


@pytest.mark.parametrize("fault, message", [
    ("no_units", "holds no rppd unit"),
    ("no_loads", "name no two 'loads'"),
    ("one_load", "name no two 'loads'"),
])
def test_cli_cannot_run(fault, message, tmp_path):
    drawing = Drawing() if fault == "no_units" else pair()
    if fault == "no_units":
        drawing.box("Metal1", 0, 0, 1000, 1000)
    params = params_of()
    if fault == "no_loads":
        del params["loads"]
    if fault == "one_load":
        params["loads"] = ["OUT1", "OUT1"]
    gds, json_file = drawing.write(tmp_path, params)
    result = run_cli(gds, json_file)
    assert result.returncode == 2
    assert result.stderr.startswith("ERROR: layout check: ")
    assert message in result.stderr
    assert result.stdout == ""

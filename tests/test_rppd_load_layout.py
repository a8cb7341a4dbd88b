import json
import re
import subprocess
import sys
from collections import Counter

import pytest

from conftest import KLAYOUT_ENV, ROOT, run_layout_script
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.rppd_load.layout import (DUMMY, LOADS, OUTPUT_TRACK_WIDTH, STUB_SPACE, TRACK_WIDTH, UNIT_GAP,
                                                arrangement, check_params, node, side_tracks, stages, terminals)
from ovate_cells.checks.layout import check, um
from ovate_cells.checks.rppd_load import NSD, POLYRES, SALBLOCK, Unit, level_results, pitch_results
from ovate_cells.layout.common import LAYERS
from test_layout_check import FAULTS, copy_tree, generate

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
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=KLAYOUT_ENV, capture_output=True, text=True)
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
def patched(drawn, cell, folder, moves=(), remove=()):
    """The drawn cell with unit instances moved by (slot, dx, dy) nm and the instances of the slots in
    remove left out."""
    import klayout.db as db

    gds, json_file, _ = drawn[cell]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    instances = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    for slot, dx, dy in moves:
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


def pitch_line(results):
    found = [(text, ok) for text, ok in results.items() if text.startswith("pitch")]
    assert len(found) == 1, results
    return found[0]


def level_line(results):
    found = [(text, ok) for text, ok in results.items() if text.startswith("level")]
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
    results = patched(drawn, cell, tmp_path, moves=[(slot, distance * (1 - axis), distance * axis)])
    offset = f"{sign * steps * 5 / 1000:.3f}"
    figures = (offset, "0.000") if axis == 0 else ("0.000", offset)
    assert centroid_line(results) == (f"centroid OUT1 against OUT2 dx={figures[0]} dy={figures[1]} um "
                                      f"(limit 0.005 um)", steps == 1)
    assert pitch_line(results)[1] is (axis == 1)
    assert level_line(results)[1] is (axis == 0)
    assert all(ok for text, ok in results.items() if not text.startswith(("centroid", "pitch", "level")))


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
        assert results[f"dummy count {params['dummies'] - removed} (parameters {params['dummies']})"] is False


def centre_um(params, slot):
    return slot * (params["unit_w_um"] + UNIT_GAP) + params["unit_w_um"] / 2


# The last dummy has one neighbour, so its move is the spread of the row's pitches: 5 nm passes, 6 nm fails.
@pytest.mark.parametrize("cell", ["rppd_ring", "rppd_wide"])
@pytest.mark.parametrize("dx", [5, 6, -5, -6])
def test_end_dummy_moved(cell, dx, drawn, tmp_path):
    params = CASES[cell]
    slots = len(arrangement(params["units_per_load"], params["dummies"]))
    results = patched(drawn, cell, tmp_path, moves=[(slots - 1, dx, 0)])
    step = params["unit_w_um"] + UNIT_GAP
    low, high = sorted((step, step + dx / 1000))
    text, ok = pitch_line(results)
    expected = f"{low:.3f} to {high:.3f} um over {slots - 1} pairs"
    if abs(dx) > 5:
        expected += (f", worst {step + dx / 1000:.3f} um from x={centre_um(params, slots - 2):.3f} to "
                     f"x={centre_um(params, slots - 1) + dx / 1000:.3f} um (median {step:.3f} um)")
    assert text.endswith(f" um {expected}") and ok is (abs(dx) <= 5)
    assert all(ok for text, ok in results.items() if not text.startswith("pitch"))


def test_inner_dummy_moved_onto_the_first(drawn, tmp_path):
    # the mirror of the planted fault at the other end, so the worst pair is found at either end
    results = patched(drawn, "rppd_wide", tmp_path, moves=[(1, -1000, 0)])
    assert [text for text, ok in results.items() if not ok] == [
        "units 15: 6 OUT1, 6 OUT2, 2 dummies, 1 other",
        "unit at (1.700, 2.000) um: body 3.400 x 4.000 um, not 2.000 x 4.000 um",
        "dummy count 2 (parameters 4)",
        "unit size 2.000 x 4.000 um: 14 of 15",
        "dummies row 1 y=2.000 um ends unnamed DUMMY",
        "pitch row 1 y=2.000 um 2.400 to 4.100 um over 14 pairs, worst 4.100 um from x=1.700 to x=5.800 um "
        "(median 2.400 um)",
    ]


@pytest.mark.parametrize("slot", [1, 14])
def test_inner_dummy_removed(slot, drawn, tmp_path):
    results = patched(drawn, "rppd_wide", tmp_path, remove=(slot,))
    gap = (0, 2) if slot == 1 else (13, 15)
    assert [text for text, ok in results.items() if not ok] == [
        "dummy count 3 (parameters 4)",
        f"pitch row 1 y=2.000 um 2.400 to 4.800 um over 14 pairs, worst 4.800 um from "
        f"x={centre_um(CASES['rppd_wide'], gap[0]):.3f} to x={centre_um(CASES['rppd_wide'], gap[1]):.3f} um "
        f"(median 2.400 um)",
    ]


def centre_y(params, dy):
    """Pattern of a body's centre in y as the check prints it. A centre on a half nm can round either way,
    because the centroid sum leaves it a hair off."""
    half = round(params["unit_l_um"] * 1000) / 2 + dy
    if half == int(half):
        return re.escape(um(half))
    return "|".join(re.escape(um(value)) for value in (half - 0.5, half + 0.5))


# The inner dummy on the right (slot 14 of rppd_wide) and the first OUT1 unit, each raised or lowered
@pytest.mark.parametrize("cell", ["rppd_ring", "rppd_wide"])
@pytest.mark.parametrize("role", ["dummy", "active"])
@pytest.mark.parametrize("dy", [5, 6, 50, -5, -6, -50])
def test_unit_out_of_level(cell, role, dy, drawn, tmp_path):
    params = CASES[cell]
    slots = arrangement(params["units_per_load"], params["dummies"])
    slot = len(slots) - params["dummies"] // 2 if role == "dummy" else slots.index("OUT1")
    results = patched(drawn, cell, tmp_path, moves=[(slot, 0, dy)])

    length = round(params["unit_l_um"] * 1000)
    low, high = min(0, dy), max(0, dy)
    expected = re.escape(f" um bottoms {um(low)} to {um(high)} um, tops {um(length + low)} to {um(length + high)} "
                         f"um over {len(slots)} bodies")
    if abs(dy) > 5:
        expected += (re.escape(f", worst at ({centre_um(params, slot):.3f}, ") + f"(?:{centre_y(params, dy)})"
                     + re.escape(f") um, bottom {dy / 1000:+.3f} top {dy / 1000:+.3f} um from the median"))
    text, ok = level_line(results)
    assert re.fullmatch(r"level row 1 y=\d+\.\d{3}" + expected, text), text
    assert ok is (abs(dy) <= 5)

    # an active unit moves the centroid of its load by dy / n
    shift = dy / params["units_per_load"] if role == "active" else 0
    assert centroid_line(results) == (f"centroid OUT1 against OUT2 dx=0.000 dy={um(shift)} um (limit 0.005 um)",
                                      abs(shift) <= 5)
    assert all(ok for text, ok in results.items() if not text.startswith(("centroid", "level")))


# whichever end of the row the larger offset is at, that body is named
@pytest.mark.parametrize("left, right, worst", [
    (10, -20, "at (34.600, 1.980) um, bottom -0.020 top -0.020"),
    (-20, 10, "at (3.400, 1.980) um, bottom -0.020 top -0.020"),
    (10, 30, "at (34.600, 2.030) um, bottom +0.030 top +0.030"),
    (30, 10, "at (3.400, 2.030) um, bottom +0.030 top +0.030"),
], ids=["lower_right", "lower_left", "higher_right", "higher_left"])
def test_two_dummies_out_of_level(left, right, worst, drawn, tmp_path):
    results = patched(drawn, "rppd_wide", tmp_path, moves=[(1, 0, left), (14, 0, right)])
    failed = [text for text, ok in results.items() if not ok]
    assert len(failed) == 1 and failed[0].startswith("level row 1 y="), failed
    low, high = min(left, right, 0), max(left, right, 0)
    assert failed[0].split(" um ", 1)[1] == (f"bottoms {um(low)} to {um(high)} um, tops {um(4000 + low)} to "
                                             f"{um(4000 + high)} um over 16 bodies, worst {worst} um from the median")


# PLANTED FAULTS
# copy_tree and generate from tests/test_layout_check.py draw the case with a patched copy of ovate_cells.
MOVED_DUMMY = [
    "units 15: 6 OUT1, 6 OUT2, 2 dummies, 1 other",
    "unit at (36.300, 2.000) um: body 3.400 x 4.000 um, not 2.000 x 4.000 um",
    "dummy count 2 (parameters 4)",
    "unit size 2.000 x 4.000 um: 14 of 15",
    "dummies row 1 y=2.000 um ends DUMMY unnamed",
    "pitch row 1 y=2.000 um 2.400 to 4.100 um over 14 pairs, worst 4.100 um from x=32.200 to x=36.300 um "
    "(median 2.400 um)",
]


def test_planted_dummy_moved_fails(tmp_path):
    patch = "rppd_dummy_moved.patch"
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower()
    results = check(*generate(copy_tree(tmp_path, patch), "rppd_load", "rppd_wide", tmp_path))
    assert [result.text for result in results if not result.ok] == MOVED_DUMMY


RAISED_DUMMY = ("level row 1 y=2.003 um bottoms 0.000 to 0.050 um, tops 4.000 to 4.050 um over 16 bodies, worst at "
                "(34.600, 2.050) um, bottom +0.050 top +0.050 um from the median")


def test_planted_dummy_raised_fails(tmp_path):
    patch = "rppd_dummy_raised.patch"
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower()
    results = check(*generate(copy_tree(tmp_path, patch), "rppd_load", "rppd_wide", tmp_path))
    assert [result.text for result in results if not result.ok] == [RAISED_DUMMY]


def test_unpatched_rppd_wide_passes(tmp_path):
    results = check(*generate(copy_tree(tmp_path), "rppd_load", "rppd_wide", tmp_path))
    assert all(result.ok for result in results), [result.line() for result in results]
    lines = [result.text for result in results]
    assert "dummy count 4 (parameters 4)" in lines
    assert "pitch row 1 y=2.000 um 2.400 to 2.400 um over 15 pairs" in lines
    assert "level row 1 y=2.000 um bottoms 0.000 to 0.000 um, tops 4.000 to 4.000 um over 16 bodies" in lines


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
            "unit_w_um": WIDTH / 1000, "unit_l_um": LENGTH / 1000, "ports": ["VDD", *LOADS, "VSS"]}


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
    # a load moved in x by 5 nm leaves its neighbours at two pitches 10 nm apart
    assert pitch_line(results)[1] is not any(dx for dx, _ in shifts.values())
    heights = [0, *(dy for _, dy in shifts.values())]
    assert level_line(results)[1] is (max(heights) - min(heights) <= 5)
    assert all(passed for text, passed in results.items() if not text.startswith(("centroid", "pitch", "level")))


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


@pytest.mark.parametrize("dummies", [1, 3])
def test_dummy_count_against_parameters(dummies, tmp_path):
    results = run_check(pair(), tmp_path, dict(params_of(), dummies=dummies))
    assert [text for text, ok in results.items() if not ok] == [f"dummy count 2 (parameters {dummies})"]


def test_extra_dummy_at_the_end(tmp_path):
    drawing = pair(ring=False)
    drawing.unit(6 * PITCH)
    drawing.short(6 * PITCH)
    drawing.label(6 * PITCH, 0, "top", "VSS")
    drawing.ring()
    results = run_check(drawing, tmp_path)
    assert [text for text, ok in results.items() if not ok] == ["dummy count 3 (parameters 2)"]
    assert results["pitch row 1 y=1.000 um 1.400 to 1.400 um over 6 pairs"]


@pytest.mark.parametrize("skip, gap", [((1,), "x=0.500 to x=3.300"), ((6,), "x=7.500 to x=10.300")],
                         ids=["left", "right"])
def test_synthetic_inner_dummy_missing(skip, gap, tmp_path):
    results = run_check(pair(dummies=4, skip=skip), tmp_path, params_of(dummies=4))
    assert [text for text, ok in results.items() if not ok] == [
        "dummy count 3 (parameters 4)",
        f"pitch row 1 y=1.000 um 1.400 to 2.800 um over 6 pairs, worst 2.800 um from {gap} um (median 1.400 um)",
    ]


def test_wrong_unit_size(tmp_path):
    results = run_check(pair(), tmp_path, dict(params_of(), unit_l_um=2.005))
    assert [text for text, ok in results.items() if not ok][:3] == [
        "units 6: 0 OUT1, 0 OUT2, 0 dummies, 6 other",
        "unit at (0.500, 1.000) um: body 1.000 x 2.000 um, not 1.000 x 2.005 um",
        "unit at (1.900, 1.000) um: body 1.000 x 2.000 um, not 1.000 x 2.005 um",
    ]
    assert results["unit size 1.000 x 2.005 um: 0 of 6"] is False


# PITCH
def bodies(rows):
    """Units with 1 um wide bodies, one row per list of pitches (nm), each row 3 um above the last."""
    import klayout.db as db

    found = []
    for row, pitches in enumerate(rows):
        x, y = 0, 3000 * row
        for pitch in [0, *pitches]:
            x += pitch
            found.append(Unit(nets=(), labels={}, area=WIDTH * LENGTH, x=x + WIDTH / 2, y=y + LENGTH / 2,
                              box=db.Box(x, y, x + WIDTH, y + LENGTH)))
    return found


@pytest.mark.parametrize("pitches, text", [
    ([1400] * 5, "1.400 to 1.400 um over 5 pairs"),
    ([1400, 1400, 1405, 1400, 1400], "1.400 to 1.405 um over 5 pairs"),
    ([1400, 1400, 1395, 1400, 1400], "1.395 to 1.400 um over 5 pairs"),
])
def test_pitch_within_one_grid_step(pitches, text):
    assert [(result.text, result.ok) for result in pitch_results(bodies([pitches]))] == \
        [(f"pitch row 1 y=1.000 um {text}", True)]


# the worst pair lies farthest from the median pitch, whichever end of the row it is at
@pytest.mark.parametrize("pitches, worst", [
    ([1400, 1400, 1406, 1400, 1400], "worst 1.406 um from x=3.300 to x=4.706"),
    ([1400, 1400, 1394, 1400, 1400], "worst 1.394 um from x=3.300 to x=4.694"),
    ([1410, 1400, 1400, 1400, 1430], "worst 1.430 um from x=6.110 to x=7.540"),
    ([1430, 1400, 1400, 1400, 1410], "worst 1.430 um from x=0.500 to x=1.930"),
    ([1390, 1400, 1400, 1400, 1370], "worst 1.370 um from x=6.090 to x=7.460"),
    ([1370, 1400, 1400, 1400, 1390], "worst 1.370 um from x=0.500 to x=1.870"),
    ([1420, 1400, 1400, 1400, 1370], "worst 1.370 um from x=6.120 to x=7.490"),
    ([1370, 1400, 1400, 1400, 1420], "worst 1.370 um from x=0.500 to x=1.870"),
], ids=["wide_middle", "narrow_middle", "wide_right", "wide_left", "narrow_right", "narrow_left", "mixed_right",
        "mixed_left"])
def test_pitch_worst_pair(pitches, worst):
    [result] = pitch_results(bodies([pitches]))
    low, high = min(pitches) / 1000, max(pitches) / 1000
    assert (result.text, result.ok) == (f"pitch row 1 y=1.000 um {low:.3f} to {high:.3f} um over 5 pairs, {worst} um "
                                        f"(median 1.400 um)", False)


@pytest.mark.parametrize("order", [0, 1])
def test_pitch_rows_judged_apart(order):
    rows = [[1400, 1400], [1400, 1410]]
    rows = rows if order == 0 else rows[::-1]
    found = [(result.text.split(" um ")[0], result.ok) for result in pitch_results(bodies(rows))]
    assert found == [("pitch row 1 y=1.000", order == 0), ("pitch row 2 y=4.000", order == 1)]


def test_pitch_of_a_lone_body():
    assert [(result.text, result.ok) for result in pitch_results(bodies([[]]))] == \
        [("pitch row 1 y=1.000 um one body, no pitch", True)]


# LEVEL
def level_row(bottoms, tops=None, y=0):
    """Units with 1 um wide bodies at the synthetic pitch, the bottom and top edge of each moved by its
    offset (nm) from y and y + LENGTH."""
    import klayout.db as db

    tops = bottoms if tops is None else tops
    found = []
    for slot, (low, high) in enumerate(zip(bottoms, tops)):
        box = db.Box(slot * PITCH, y + low, slot * PITCH + WIDTH, y + LENGTH + high)
        found.append(Unit(nets=(), labels={}, area=box.area(), x=box.center().x, y=(box.bottom + box.top) / 2,
                          box=box))
    return found


@pytest.mark.parametrize("bottoms, text, ok", [
    ([0] * 6, "y=1.000 um bottoms 0.000 to 0.000 um, tops 2.000 to 2.000 um over 6 bodies", True),
    ([0, 0, 5, 0, 0, 0], "y=1.001 um bottoms 0.000 to 0.005 um, tops 2.000 to 2.005 um over 6 bodies", True),
    ([0, 0, -5, 0, 0, 0], "y=0.999 um bottoms -0.005 to 0.000 um, tops 1.995 to 2.000 um over 6 bodies", True),
    ([0, 0, 6, 0, 0, 0], "y=1.001 um bottoms 0.000 to 0.006 um, tops 2.000 to 2.006 um over 6 bodies, worst at "
                         "(3.300, 1.006) um, bottom +0.006 top +0.006 um from the median", False),
    ([0, 0, -6, 0, 0, 0], "y=0.999 um bottoms -0.006 to 0.000 um, tops 1.994 to 2.000 um over 6 bodies, worst at "
                          "(3.300, 0.994) um, bottom -0.006 top -0.006 um from the median", False),
    ([0, 2, 0, 0, -3, 0], "y=1.000 um bottoms -0.003 to 0.002 um, tops 1.997 to 2.002 um over 6 bodies", True),
    ([0, 2, 0, 0, -4, 0], "y=1.000 um bottoms -0.004 to 0.002 um, tops 1.996 to 2.002 um over 6 bodies, worst at "
                          "(6.100, 0.996) um, bottom -0.004 top -0.004 um from the median", False),
], ids=["level", "+y5", "-y5", "+y6", "-y6", "spread5", "spread6"])
def test_level_within_one_grid_step(bottoms, text, ok):
    assert [(result.text, result.ok) for result in level_results(level_row(bottoms))] == \
        [(f"level row 1 {text}", ok)]


@pytest.mark.parametrize("bottoms, worst", [
    ([0, 10, 0, 0, -20, 0], "at (6.100, 0.980) um, bottom -0.020 top -0.020"),
    ([0, -20, 0, 0, 10, 0], "at (1.900, 0.980) um, bottom -0.020 top -0.020"),
    ([0, 10, 0, 0, 30, 0], "at (6.100, 1.030) um, bottom +0.030 top +0.030"),
    ([0, 30, 0, 0, 10, 0], "at (1.900, 1.030) um, bottom +0.030 top +0.030"),
], ids=["lower_right", "lower_left", "higher_right", "higher_left"])
def test_level_worst_body(bottoms, worst):
    [result] = level_results(level_row(bottoms))
    assert not result.ok
    assert result.text.endswith(f" over 6 bodies, worst {worst} um from the median")


# a body of another length is out of level on one edge only
@pytest.mark.parametrize("bottoms, tops, worst", [
    ([0] * 6, [0, 0, 0, 10, 0, 0], "at (4.700, 1.005) um, bottom +0.000 top +0.010"),
    ([0, 0, 0, -10, 0, 0], [0] * 6, "at (4.700, 0.995) um, bottom -0.010 top +0.000"),
], ids=["top", "bottom"])
def test_level_reads_both_edges(bottoms, tops, worst):
    [result] = level_results(level_row(bottoms, tops))
    assert not result.ok
    assert result.text.endswith(f" over 6 bodies, worst {worst} um from the median")


@pytest.mark.parametrize("order", [0, 1])
def test_level_rows_judged_apart(order):
    offsets = [[0] * 4, [0, 0, 12, 0]]
    offsets = offsets if order == 0 else offsets[::-1]
    units = level_row(offsets[0]) + level_row(offsets[1], y=3000)
    found = [(result.text.split(" um ")[0], result.ok) for result in level_results(units)]
    assert found == [(f"level row 1 y={1.000 + 0.003 * order:.3f}", order == 0),
                     (f"level row 2 y={4.003 - 0.003 * order:.3f}", order == 1)]


def test_level_of_a_lone_body():
    assert [(result.text, result.ok) for result in level_results(level_row([0]))] == \
        [("level row 1 y=1.000 um one body", True)]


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
                          capture_output=True, text=True)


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
    lines = result.stdout.splitlines()
    assert "centroid OUT1 against OUT2 dx=0.000 dy=-0.010 um (limit 0.005 um) fail" in lines
    assert ("level row 1 y=1.003 um bottoms 0.000 to 0.010 um, tops 2.000 to 2.010 um over 6 bodies, worst at "
            "(3.300, 1.010) um, bottom +0.010 top +0.010 um from the median fail") in lines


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


GARBLED = [(key, value) for key in ("units_per_load", "dummies") for value in (None, "2", True, 0, -2)]
GARBLED += [(key, value) for key in ("unit_w_um", "unit_l_um") for value in (None, "1.0", True, 0, -1.0, float("nan"))]


@pytest.mark.parametrize("key, value", GARBLED, ids=[f"{key}-{value!r}" for key, value in GARBLED])
def test_cli_garbled_parameter(key, value, tmp_path):
    params = params_of()
    if value is None:
        del params[key]
        message = f"the parameters of synthetic give no '{key}'"
    else:
        params[key] = value
        kind = "whole number of at least 1" if key in ("units_per_load", "dummies") else "positive length in um"
        message = f"{key} = {value!r} in the parameters of synthetic is not a {kind}"
    result = run_cli(*pair().write(tmp_path, params))
    assert result.returncode == 2
    assert result.stderr == f"ERROR: layout check: {message}\n"
    assert result.stdout == ""

import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_layout_script
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.mim_array.layout import ACTIVE, DUMMY, arrangement, check_params
from ovate_cells.checks.layout import CheckError, check
from ovate_cells.checks.mim_array import Unit, pitch_line, results, units
from ovate_cells.layout.common import LAYERS
from ovate_cells.sizing.passives import cmim_capacitance

SCRIPT = ROOT / "ovate_cells" / "cells" / "mim_array" / "layout.py"
CASES = {params["cell"]: params for params in load_cases(ROOT / "tests" / "cases" / "primitives" / "mim_array.toml")}
NODE = CASES["mim_node"]


def run_script(params, folder, name="params.json"):
    return run_layout_script(SCRIPT, params, folder, name)


def passed(found):
    return [result.text for result in found if not result.ok] == []


def failing(found):
    return [result.text for result in found if not result.ok]


# ARRANGEMENT
@pytest.mark.parametrize("count", [2, 4, 6, 8, 12])
def test_arrangement_rings_a_centred_block(count):
    grid = arrangement(count)
    rows, columns = len(grid), len(grid[0])
    assert (rows, columns) == (4, count // 2 + 2)
    assert grid[0] == grid[-1] == [DUMMY] * columns
    assert all(row[0] == row[-1] == DUMMY for row in grid)
    places = [(column, row) for row, slots in enumerate(grid) for column, slot in enumerate(slots) if slot == ACTIVE]
    assert len(places) == count
    assert sum(x for x, _ in places) / count == pytest.approx((columns - 1) / 2)
    assert sum(y for _, y in places) / count == pytest.approx((rows - 1) / 2)


@pytest.mark.parametrize("count, rows, says", [
    (3, 2, "3 units do not fill 2 rows"),
    (1, 2, "units = 1"),
    (0, 2, "units = 0"),
    (True, 2, "units = True"),
    (4.0, 2, "units = 4.0"),
    (6, 3, "rows = 3"),
    (4, 1, "rows = 1"),
    (4, True, "rows = True"),
])
def test_arrangement_refuses(count, rows, says):
    with pytest.raises(ValueError, match=says):
        arrangement(count, rows)


@pytest.mark.parametrize("cell", sorted(CASES))
def test_cases_have_no_problem(cell):
    assert check_params(CASES[cell]) == []


# SCRIPT FAILURES
def node(**changes):
    return {**NODE, **changes}


@pytest.mark.parametrize("params, says", [
    (None, "cannot read"),
    ("{\"cell\": \"broken\", ", "cannot read"),
    ("[1, 2]", "does not hold a parameter map"),
    (node(unit_w_um=1.135), "under 1.14 um"),
    (node(unit_l_um=1.135), "under 1.14 um"),
    (node(unit_w_um=1.14, unit_l_um=1.14), "under the 1.3 um2 of one MIM device (MIM.f)"),
    (node(unit_w_um=75.0, unit_l_um=75.005), "over the 5625 um2 of one MIM device (MIM.g)"),
    (node(units=3), "3 units do not fill 2 rows"),
    (node(units=0), "units = 0"),
    (node(units="4"), "units = '4'"),
    (node(rows=3), "rows = 3"),
    ({key: value for key, value in NODE.items() if key != "units"}, "missing units"),
    (node(model="rppd"), "model 'rppd' is not drawn"),
    (node(ports=["TOP"]), "ports must name the top plate and the bottom plate"),
], ids=["missing", "garbled", "not_a_map", "w_1.135", "l_1.135", "area_1.2996", "area_5625.4", "units_3",
        "units_0", "units_text", "rows_3", "no_units", "model", "one_port"])
def test_script_refuses(params, says, tmp_path):
    result = run_script(params, tmp_path)
    assert result.returncode != 0
    assert "ERROR: mim_array" in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("w_um, l_um", [(1.14, 1.145), (1.145, 1.14)])
def test_script_draws_the_smallest_unit(w_um, l_um, tmp_path):
    params = node(unit_w_um=w_um, unit_l_um=l_um)
    result = run_script(params, tmp_path)
    assert result.returncode == 0, result.stderr
    found = check(tmp_path / "out.gds", tmp_path / "params.json")
    assert passed(found), failing(found)


# BUILT CASES
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cells = {}
    for cell, params in CASES.items():
        folder = tmp_path_factory.mktemp(cell)
        result = run_script(params, folder)
        assert result.returncode == 0, result.stderr
        cells[cell] = (folder / "out.gds", folder / "params.json")
    return cells


@pytest.mark.parametrize("cell", sorted(CASES))
def test_check_passes(cell, built):
    found = check(*built[cell])
    assert passed(found), failing(found)
    count = CASES[cell]["units"]
    assert found[0].text == (f"units {2 * count + 8}: {count} on TOP (expected {count}), {count + 8} dummies on BOT "
                             f"(expected {count + 8}), 0 other")
    assert found[3].text == "centroid TOP dx=0.000 dy=0.000 um from the array centre"
    columns = count // 2 + 2
    for result, axis, pairs in ((found[-2], "x", 4 * (columns - 1)), (found[-1], "y", 3 * columns)):
        low, high = re.fullmatch(rf"pitch in {axis} (\S+) to (\S+) um over {pairs} pairs", result.text).groups()
        assert low == high


@pytest.mark.parametrize("cell", sorted(CASES))
def test_drawn_capacitance_matches_hand_figure(cell, built):
    import klayout.db as db

    params = CASES[cell]
    layout = db.Layout()
    layout.read(str(built[cell][0]))
    top = layout.top_cell()
    top.flatten(-1, True)
    active = [unit for unit in units(layout, top) if unit.top == "TOP"]
    drawn = sum(cmim_capacitance(unit.box.width() / 1000, unit.box.height() / 1000) for unit in active)
    hand = params["units"] * cmim_capacitance(params["unit_w_um"], params["unit_l_um"])
    assert drawn == pytest.approx(hand, rel=1e-9)
    if cell == "mim_node":
        assert 12.0 <= drawn * 1e15 <= 16.0     # about 3 fF of the array's own wiring comes on top


@pytest.mark.parametrize("cell", sorted(CASES))
def test_ports_labelled_on_top_metal(cell, built):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built[cell][0]))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(*LAYERS["TopMetal1.label"])).each()}
    assert texts == {"TOP", "BOT"}


# PATCHED LAYOUTS
def patched(source, folder, change):
    """The built GDS, flattened, with change(layout, top, units) applied, written next to its parameters."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source[0]))
    top = layout.top_cell()
    top.flatten(-1, True)
    change(layout, top, units(layout, top))
    path = folder / "patched.gds"
    layout.write(str(path))
    return path, source[1]


def unit_shapes(layout, top, box):
    """MIM and Vmim shapes of the unit whose MIM is box."""
    found = []
    for name in ("MIM", "Vmim"):
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        found += [(shapes, shape) for shape in shapes.each_overlapping(box)]
    return found


@pytest.mark.parametrize("cell", sorted(CASES))
@pytest.mark.parametrize("dx, dy", [(500, 0), (-500, 0), (0, 500), (0, -500)])
def test_check_finds_a_moved_unit(cell, dx, dy, built, tmp_path):
    import klayout.db as db

    def move(layout, top, found):
        unit = max((unit for unit in found if unit.top == "TOP"), key=lambda unit: (unit.x, unit.y))
        for shapes, shape in unit_shapes(layout, top, unit.box):
            shapes.transform(shape, db.Trans(dx, dy))

    found = check(*patched(built[cell], tmp_path, move))
    count = CASES[cell]["units"]
    assert failing(found)[0] == (f"centroid TOP dx={dx / count / 1000:.3f} dy={dy / count / 1000:.3f} um "
                                 f"from the array centre")
    assert len(failing(found)) == 2 and failing(found)[1].startswith(f"pitch in {'x' if dx else 'y'} ")


@pytest.mark.parametrize("cell", sorted(CASES))
@pytest.mark.parametrize("where, gap", [("bottom_middle", "x"), ("left_middle", "y"), ("corner", None)])
def test_check_finds_a_missing_dummy(cell, where, gap, built, tmp_path):
    def remove(layout, top, found):
        xs = sorted({unit.x for unit in found})
        ys = sorted({unit.y for unit in found})
        place = {"bottom_middle": (xs[1], ys[0]), "left_middle": (xs[0], ys[1]), "corner": (xs[-1], ys[-1])}[where]
        unit = next(unit for unit in found if (unit.x, unit.y) == place)
        assert unit.top == "BOT"
        for shapes, shape in unit_shapes(layout, top, unit.box):
            shapes.erase(shape)

    found = check(*patched(built[cell], tmp_path, remove))
    count = CASES[cell]["units"]
    assert failing(found)[0] == (f"units {2 * count + 7}: {count} on TOP (expected {count}), {count + 7} dummies "
                                 f"on BOT (expected {count + 8}), 0 other")
    assert failing(found)[1].startswith("outer ring of the")
    assert ", 1 empty (column, row" in failing(found)[1]
    # a dummy gone from the middle of a line leaves a double pitch there, one from its end does not
    assert [text.split(" ")[2] for text in failing(found)[2:]] == ([gap] if gap else [])


# One of n active units moved by n x s nm moves the centroid by s: 5 nm is at the limit, 6 nm just past it
# and 10 nm one grid step past.
@pytest.mark.parametrize("cell", sorted(CASES))
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift", [5, 6, 10])
def test_centroid_tolerance(cell, axis, sign, shift, built, tmp_path):
    import klayout.db as db

    count = CASES[cell]["units"]
    distance = sign * shift * count

    def move(layout, top, found):
        unit = max((unit for unit in found if unit.top == "TOP"), key=lambda unit: (unit.x, unit.y))
        for shapes, shape in unit_shapes(layout, top, unit.box):
            shapes.transform(shape, db.Trans(distance, 0) if axis == "x" else db.Trans(0, distance))

    found = check(*patched(built[cell], tmp_path, move))
    offset = f"{sign * shift / 1000:.3f}"
    dx, dy = (offset, "0.000") if axis == "x" else ("0.000", offset)
    [line] = [result for result in found if result.text.startswith("centroid")]
    assert (line.text, line.ok) == (f"centroid TOP dx={dx} dy={dy} um from the array centre", shift <= 5)


# A dummy moved into the array keeps its place and leaves the array's outline, so only the pitch sees it.
# It has one neighbour inwards, and its move is the spread of the pitches.
@pytest.mark.parametrize("cell", sorted(CASES))
@pytest.mark.parametrize("where", ["bottom_middle", "left_middle"])
@pytest.mark.parametrize("distance", [5, 6, 300])
def test_dummy_moved_inwards(cell, where, distance, built, tmp_path):
    import klayout.db as db

    axis = "y" if where == "bottom_middle" else "x"
    places = {}

    def move(layout, top, found):
        xs = sorted({unit.x for unit in found})
        ys = sorted({unit.y for unit in found})
        place = (xs[1], ys[0]) if where == "bottom_middle" else (xs[0], ys[1])
        unit = next(unit for unit in found if (unit.x, unit.y) == place)
        places["moved"] = unit
        places["pitch"] = (ys[1] - ys[0]) if axis == "y" else (xs[1] - xs[0])
        for shapes, shape in unit_shapes(layout, top, unit.box):
            shapes.transform(shape, db.Trans(0, distance) if axis == "y" else db.Trans(distance, 0))

    found = check(*patched(built[cell], tmp_path, move))
    [line] = [result for result in found if result.text.startswith(f"pitch in {axis}")]
    pitch = places["pitch"]
    assert line.text.startswith(f"pitch in {axis} {(pitch - distance) / 1000:.3f} to {pitch / 1000:.3f} um over ")
    assert line.ok is (distance <= 5)
    if distance > 5:
        unit = places["moved"]
        moved = (unit.x, unit.y + distance) if axis == "y" else (unit.x + distance, unit.y)
        assert f", worst {(pitch - distance) / 1000:.3f} um from ({moved[0] / 1000:.3f}, {moved[1] / 1000:.3f}) um" \
            in line.text
    assert [result.text for result in found if not result.ok and result is not line] == []


@pytest.mark.parametrize("key, value", [(key, value) for key in ("units", "dummies") for value in
                                        (None, "4", True, 0, -4)] +
                         [(key, value) for key in ("unit_w_um", "unit_l_um") for value in
                          (None, "1.5", True, 0, -1.5, float("nan"))])
def test_command_refuses_a_garbled_parameter(key, value, built, tmp_path):
    params = json.loads(built["mim_node"][1].read_text())
    if value is None:
        del params[key]
        message = f"the parameters of mim_node give no '{key}'"
    else:
        params[key] = value
        kind = "whole number of at least 1" if key in ("units", "dummies") else "positive length in um"
        message = f"{key} = {value!r} in the parameters of mim_node is not a {kind}"
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(params))
    result = subprocess.run([sys.executable, "-m", "ovate_cells.checks.layout", str(built["mim_node"][0]), str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == f"ERROR: layout check: {message}\n"
    assert result.stdout == ""


def test_command_exit_status(built, tmp_path):
    def command(gds, params):
        return subprocess.run([sys.executable, "-m", "ovate_cells.checks.layout", str(gds), str(params)],
                              cwd=ROOT, capture_output=True, text=True)

    def move(layout, top, found):
        import klayout.db as db

        unit = next(unit for unit in found if unit.top == "TOP")
        for shapes, shape in unit_shapes(layout, top, unit.box):
            shapes.transform(shape, db.Trans(1000, 0))

    good = command(*built["mim_node"])
    assert good.returncode == 0, good.stderr
    assert len(good.stdout.splitlines()) == 7
    assert command(*patched(built["mim_node"], tmp_path, move)).returncode == 1
    assert command(tmp_path / "absent.gds", built["mim_node"][1]).returncode == 2


# SYNTHETIC LAYOUTS
# Rows of slots from the top: A active, D dummy, U a top plate with no label, S a smaller dummy, . empty
SIZE, PITCH, SMALL = 2000, 4000, 1800


def synthetic(rows):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("synthetic")

    def draw(name, box):
        top.shapes(layout.layer(*LAYERS[name])).insert(box)

    for row, slots in enumerate(reversed(rows)):
        for column, slot in enumerate(slots):
            if slot == ".":
                continue
            x, y = column * PITCH, row * PITCH
            inset = (SIZE - SMALL) // 2 if slot == "S" else 0
            mim = db.Box(x + inset, y + inset, x + SIZE - inset, y + SIZE - inset)
            draw("MIM", mim)
            draw("Vmim", db.Box(x + 790, y + 790, x + 1210, y + 1210))
            draw("TopMetal1", mim)
            if slot != "U":
                text = "TOP" if slot == "A" else "BOT"
                top.shapes(layout.layer(*LAYERS["TopMetal1.label"])).insert(db.Text(text, db.Trans(x + 100, y + 100)))
    sheet = top.bbox().enlarged(600, 600)
    draw("Metal5", sheet)
    top.shapes(layout.layer(*LAYERS["Metal5.label"])).insert(db.Text("BOT", db.Trans(sheet.left + 100, sheet.bottom + 100)))
    return layout, top


def synthetic_params(active, dummies=12):
    return {"cell": "synthetic", "kind": "mim_array", "unit_w_um": SIZE / 1000, "unit_l_um": SIZE / 1000,
            "units": active, "dummies": dummies, "rows": 2, "ports": ["TOP", "BOT"]}


def test_synthetic_array_passes():
    found = results(*synthetic(["DDDD", "DAAD", "DAAD", "DDDD"]), synthetic_params(4))
    assert passed(found), failing(found)


def test_synthetic_actives_on_the_ring():
    # the corners keep the centroid at the centre, so only the ring check can catch them
    found = results(*synthetic(["ADDA", "DDDD", "DDDD", "ADDA"]), synthetic_params(4))
    assert len(failing(found)) == 1
    assert "8 of 12 places dummy, 4 not dummy" in failing(found)[0]


def test_synthetic_unlabelled_top_plate():
    found = results(*synthetic(["DDDD", "DAUD", "DAAD", "DDDD"]), synthetic_params(3))
    assert failing(found)[:2] == ["units 16: 3 on TOP (expected 3), 12 dummies on BOT (expected 12), 1 other",
                                  "unit at (9.000, 9.000) um: top plate reaches no label"]


@pytest.mark.parametrize("rows", [["SDDD", "DAAD", "DAAD", "DDDD"], ["DDDD", "DAAD", "DAAD", "DDDS"]],
                         ids=["first", "last"])
def test_synthetic_odd_unit_size(rows):
    found = results(*synthetic(rows), synthetic_params(4))
    assert failing(found) == ["unit size 2.000 x 2.000 um: 15 of 16"]


@pytest.mark.parametrize("dummies", [11, 13])
def test_synthetic_dummy_count_against_parameters(dummies):
    found = results(*synthetic(["DDDD", "DAAD", "DAAD", "DDDD"]), synthetic_params(4, dummies))
    assert failing(found) == [f"units 16: 4 on TOP (expected 4), 12 dummies on BOT (expected {dummies}), 0 other"]


def test_synthetic_extra_dummy_columns():
    # a second ring column at either side keeps the centroid, the outer ring and the pitch
    found = results(*synthetic(["DDDDDD", "DDAADD", "DDAADD", "DDDDDD"]), synthetic_params(4))
    assert failing(found) == ["units 24: 4 on TOP (expected 4), 20 dummies on BOT (expected 12), 0 other"]


def test_synthetic_hole_in_the_ring():
    found = results(*synthetic(["DD.D", "DAAD", "DAAD", "DDDD"]), synthetic_params(4))
    assert failing(found) == [
        "units 15: 4 on TOP (expected 4), 11 dummies on BOT (expected 12), 0 other",
        "outer ring of the 4 x 4 array: 11 of 12 places dummy, 1 empty (column, row 2,3)",
        "pitch in x 4.000 to 8.000 um over 11 pairs, worst 8.000 um from (5.000, 13.000) um to (13.000, 13.000) um "
        "(median 4.000 um)",
    ]


def test_synthetic_without_mim_cannot_run():
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("empty")
    with pytest.raises(CheckError, match="holds no MIM shape"):
        results(layout, top, synthetic_params(4))


@pytest.mark.parametrize("changes, says", [({"ports": ["TOP"]}, "no top and bottom plate ports"),
                                           ({"units": "4"}, "units = '4' in the parameters of synthetic is not a "
                                                            "whole number of at least 1")])
def test_garbled_parameters_cannot_run(changes, says):
    with pytest.raises(CheckError, match=says):
        results(*synthetic(["DDDD", "DAAD", "DAAD", "DDDD"]), {**synthetic_params(4), **changes})


# PITCH
def pitch_units(pitches):
    """Units 2 um square along x, at the given pitches (nm)."""
    import klayout.db as db

    found, x = [], 0
    for pitch in [0, *pitches]:
        x += pitch
        found.append(Unit(box=db.Box(x, 0, x + SIZE, SIZE), top="BOT", bottom="BOT"))
    return [(second.x - first.x, first, second) for first, second in zip(found, found[1:])]


@pytest.mark.parametrize("pitches, ok", [([4000] * 4, True), ([4000, 4005, 4000, 4000], True),
                                         ([4000, 3995, 4000, 4000], True), ([4000, 4006, 4000, 4000], False),
                                         ([4000, 3994, 4000, 4000], False)],
                         ids=["even", "wide_5", "narrow_5", "wide_6", "narrow_6"])
def test_pitch_within_one_grid_step(pitches, ok):
    result = pitch_line("x", pitch_units(pitches))
    assert result.text.startswith(f"pitch in x {min(pitches) / 1000:.3f} to {max(pitches) / 1000:.3f} um over 4 pairs")
    assert result.ok is ok


# the worst pair lies farthest from the median pitch, whichever end it is at
@pytest.mark.parametrize("pitches, worst", [
    ([4010, 4000, 4000, 4000, 4030], "worst 4.030 um from (17.010, 1.000) um to (21.040, 1.000) um"),
    ([4030, 4000, 4000, 4000, 4010], "worst 4.030 um from (1.000, 1.000) um to (5.030, 1.000) um"),
    ([3990, 4000, 4000, 4000, 3970], "worst 3.970 um from (16.990, 1.000) um to (20.960, 1.000) um"),
    ([3970, 4000, 4000, 4000, 3990], "worst 3.970 um from (1.000, 1.000) um to (4.970, 1.000) um"),
    ([4020, 4000, 4000, 4000, 3970], "worst 3.970 um from (17.020, 1.000) um to (20.990, 1.000) um"),
    ([3970, 4000, 4000, 4000, 4020], "worst 3.970 um from (1.000, 1.000) um to (4.970, 1.000) um"),
], ids=["wide_last", "wide_first", "narrow_last", "narrow_first", "mixed_last", "mixed_first"])
def test_pitch_worst_pair(pitches, worst):
    result = pitch_line("x", pitch_units(pitches))
    assert (result.text, result.ok) == (f"pitch in x {min(pitches) / 1000:.3f} to {max(pitches) / 1000:.3f} um over "
                                        f"5 pairs, {worst} (median 4.000 um)", False)


def test_pitch_without_neighbours():
    result = pitch_line("y", [])
    assert (result.text, result.ok) == ("pitch in y no neighbouring units", True)

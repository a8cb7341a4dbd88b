import json
import re

import pytest

from conftest import ROOT, run_layout_script
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.tail_mirror.layout import DUMMY, arrangement, placement
from ovate_cells.cells.tail_mirror.params import resolve
from ovate_cells.checks.layout import check
from ovate_cells.sizing import size_mos
from ovate_cells.sizing.core import TEMP_MAX_C, TEMP_MIN_C

SCRIPT = ROOT / "ovate_cells" / "cells" / "tail_mirror" / "layout.py"
CASES = {params["cell"]: params for params in load_cases(ROOT / "tests" / "cases" / "primitives" / "tail_mirror.toml")}
OUTPUTS = ("OUT1", "OUT2", "OUT3", "OUT4")
MAIN = {"name": "main", "id_out_ua": 113, "l_um": 3.2, "ic": 2.9, "section": "mos_ss", "temp_c": -40,
        "outputs": 4, "units_out": 10, "units_ref": 5, "rows": 5}

# an array in a frame two dummies deep, beside the drawn cases
DEEP = resolve({"name": "tail_mirror_deep", "id_out_ua": 40, "l_um": 1.0, "ic": 2.0, "outputs": 1, "units_out": 2,
                "units_ref": 4, "rows": 3, "dummies_per_end": 2})

# the row that tail_mirror_s and tail_mirror_t had before rows existed
ROW = ["DUMMY", "OUT4", "OUT3", "OUT2", "OUT1", "IREF", "IREF", "OUT1", "OUT2", "OUT3", "OUT4", "DUMMY"]


def centroids(grid):
    """Mean column and row of every net's slots, and the centre of the grid."""
    places = {}
    for row, slots in enumerate(grid):
        for column, net in enumerate(slots):
            places.setdefault(net, []).append((column, row))
    means = {net: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
             for net, spots in places.items()}
    return means, ((len(grid[0]) - 1) / 2, (len(grid) - 1) / 2)


# PLACEMENT
@pytest.mark.parametrize("units, rows, dummies", [
    ({"IREF": 5, **{net: 10 for net in OUTPUTS}}, 5, 1),
    ({"IREF": 2, **{net: 16 for net in OUTPUTS}}, 6, 1),
    ({"IREF": 1, "OUT1": 8}, 3, 1),
    ({"IREF": 2, "OUT1": 4, "OUT2": 4}, 2, 1),
    ({"IREF": 4, "OUT1": 2}, 3, 2),
    ({"IREF": 6, "OUT1": 3}, 3, 1),
    ({"OUT1": 3, "IREF": 6}, 3, 1),
    ({"IREF": 3, "OUT1": 6}, 9, 1),
    ({"IREF": 2, "OUT1": 2, "OUT2": 2, "OUT3": 2, "OUT4": 2}, 1, 1),
], ids=["main", "latch", "one_ref", "two_rows", "deep_ring", "odd_output", "odd_output_first", "one_column",
        "one_row"])
def test_placement_centroids_coincide(units, rows, dummies):
    grid = placement(units, rows, dummies)
    columns = len(grid[0])
    assert all(len(row) == columns for row in grid)
    assert len(grid) == rows + (2 * dummies if rows > 1 else 0)

    # ring of dummies
    for row in grid:
        assert row[:dummies] == row[-dummies:] == [DUMMY] * dummies
    if rows > 1:
        assert grid[:dummies] == grid[-dummies:] == [[DUMMY] * columns] * dummies

    # every slot mirrored through the centre holds the same net
    assert grid == [row[::-1] for row in grid[::-1]]
    means, centre = centroids(grid)
    for net, count in units.items():
        assert sum(row.count(net) for row in grid) == count
        assert means[net] == pytest.approx(centre)


def test_placement_odd_count_takes_centre():
    grid = placement({"IREF": 1, "OUT1": 8}, 3, 1)
    assert grid[2][2] == "IREF"
    assert sum(row.count("IREF") for row in grid) == 1


@pytest.mark.parametrize("units, rows, says", [
    ({"IREF": 2, "OUT1": 2}, 0, "rows = 0"),
    ({"IREF": 2, "OUT1": 2}, -2, "rows = -2"),
    ({"IREF": 2, "OUT1": 2}, True, "rows = True"),
    ({"IREF": 2, "OUT1": 2}, 2.0, "rows = 2.0"),
    ({"IREF": 2, "OUT1": 3}, 2, "do not fill 2 rows"),
    ({"IREF": 2, "OUT1": 4}, 4, "do not fill 4 rows"),
    ({"IREF": 1, "OUT1": 3}, 2, "IREF, OUT1 have odd unit counts"),
    ({"OUT1": 3, "IREF": 1, "OUT2": 2}, 3, "IREF, OUT1 have odd unit counts"),
    ({"IREF": 2, "OUT1": 0}, 2, "units['OUT1'] = 0"),
    ({"IREF": 2, "OUT1": 1.0}, 3, "units['OUT1'] = 1.0"),
    ({"IREF": 2, "VSS": 2}, 2, "'VSS' cannot be the drain net"),
    ({"IREF": 2, DUMMY: 2}, 2, "'DUMMY' cannot be the drain net"),
    ({}, 2, "units must map"),
    ({"IREF": 3}, 1, "even whole number"),
], ids=["rows_0", "rows_negative", "rows_bool", "rows_float", "uneven_rows", "uneven_rows_4", "two_odd",
        "two_odd_unordered", "zero_units", "float_units", "vss_net", "dummy_net", "empty", "odd_in_one_row"])
def test_placement_refuses(units, rows, says):
    with pytest.raises(ValueError, match=re.escape(says)):
        placement(units, rows, 1)


@pytest.mark.parametrize("dummies", [0, -1, True, 1.5])
def test_placement_refuses_dummies(dummies):
    with pytest.raises(ValueError, match="dummies_per_end"):
        placement({"IREF": 1, "OUT1": 8}, 3, dummies)


@pytest.mark.parametrize("cell", ["tail_mirror_s", "tail_mirror_t"])
def test_one_row_as_before(cell):
    params = CASES[cell]
    assert params["rows"] == 1
    assert placement(params["units"], 1, params["dummies_per_end"]) == [ROW]
    assert arrangement(params["units"], params["dummies_per_end"]) == ROW


# CASES
def test_main_tail_case():
    params = CASES["tail_mirror_main"]
    outputs = params["units"]["OUT1"]
    assert params["section"] == "mos_ss" and params["temp_c"] == -40
    assert params["w_unit_um"] * outputs == pytest.approx(183, abs=1)
    assert params["id_out_a"] == pytest.approx(128.5e-6)
    assert params["id_ref_a"] == pytest.approx(64.25e-6)
    assert outputs == 2 * params["units"]["IREF"]
    unit = size_mos(128.5e-6 / outputs, 3.2, 3.3, section="mos_ss", temp_c=-40)
    assert (params["w_unit_um"], params["ng_unit"]) == (unit.w_um, unit.ng)


def test_latch_tail_case():
    params = CASES["tail_mirror_latch"]
    assert params["id_out_a"] == pytest.approx(177.5e-6)
    assert params["id_ref_a"] == pytest.approx(22.1875e-6)
    assert params["units"]["OUT1"] == 8 * params["units"]["IREF"]
    assert params["w_unit_um"] * params["units"]["OUT1"] == pytest.approx(257.3, abs=1)


def test_buffer_tail_case():
    params = CASES["tail_mirror_buffer"]
    assert params["ports"] == ["IREF", "OUT1", "VSS"]
    assert params["id_out_a"] == pytest.approx(225e-6)
    assert params["units"]["OUT1"] == 8 * params["units"]["IREF"]
    assert params["w_unit_um"] * params["units"]["OUT1"] == pytest.approx(298.2, abs=1)


def test_sizing_point_reaches_size_mos():
    cold = resolve(MAIN)
    typical = resolve({key: value for key, value in MAIN.items() if key not in ("section", "temp_c")})
    assert (typical["section"], typical["temp_c"]) == ("mos_tt", 27.0)
    assert cold["w_unit_um"] != typical["w_unit_um"]
    unit = size_mos(113e-6 / 10, 3.2, 2.9)
    assert typical["w_unit_um"] == unit.w_um


@pytest.mark.parametrize("changes, says", [
    ({"rows": 0}, "rows = 0"),
    ({"rows": 2}, "do not fill 2 rows"),
    ({"units_out": 9, "units_ref": 4}, "OUT1, OUT2, OUT3, OUT4 have odd unit counts"),
    ({"rows": 1}, "units_ref = 5 must be an even whole number"),
    ({"units_ref": 0}, "units_ref = 0"),
    ({"temp_c": TEMP_MAX_C + 1}, "temp_c"),
    ({"temp_c": TEMP_MIN_C - 1}, "temp_c"),
    ({"temp_c": "cold"}, "temp_c"),
    ({"section": "mos_xx"}, "section = 'mos_xx'"),
    ({"rows": True}, "rows = True"),
    ({"row": 5}, "unknown keys row"),
], ids=["rows_0", "uneven_rows", "two_odd", "odd_in_one_row", "no_reference", "too_hot", "too_cold", "garbled_temp",
        "garbled_section", "rows_bool", "misspelt_rows"])
def test_case_refused(changes, says):
    with pytest.raises(CaseError, match=says):
        resolve({**MAIN, **changes})


# GDS READ BACK
def run_script(params, folder, name="params.json"):
    return run_layout_script(SCRIPT, params, folder, name)


def read_back(path):
    """Net of every unit, one list per row from the bottom, and the centre of each unit's Activ in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    # drain nets through the wiring, named by the port labels
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [netlist.make_layer(layout.layer(number, 0), f"metal{number}") for number in (8, 10, 30)]
    vias = [netlist.make_layer(layout.layer(number, 0), f"via{number}") for number in (19, 29)]
    for metal in metals:
        netlist.connect(metal)
    for via, lower, upper in zip(vias, metals, metals[1:]):
        netlist.connect(via)
        netlist.connect(lower, via)
        netlist.connect(via, upper)
    for metal, number in zip(metals, (8, 10, 30)):
        netlist.connect(metal, netlist.make_text_layer(layout.layer(number, 25), f"label{number}"))
    netlist.extract_netlist()

    units = []
    for instance in top.each_inst():
        cell = instance.cell
        activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
        strips = sorted((box.bbox() for box in db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged().each()),
                        key=lambda box: box.left)
        trans = instance.dcplx_trans
        box = trans * activ.bbox().to_dtype(layout.dbu)
        drain = trans * strips[1].to_dtype(layout.dbu).center()
        net = netlist.probe_net(metals[0], drain)
        units.append((round(box.center().y, 3), round(box.center().x, 3), net.name if net else None, box.center()))

    ys = sorted({y for y, _, _, _ in units})
    xs = sorted({x for _, x, _, _ in units})
    grid = [[None] * len(xs) for _ in ys]
    centres = {}
    for y, x, net, centre in units:
        grid[ys.index(y)][xs.index(x)] = net
        centres.setdefault(net, []).append((centre.x, centre.y))
    return grid, centres, ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    """Folder of every drawn case and of DEEP, each with its params.json and out.gds."""
    folders = {}
    for cell, params in {**CASES, DEEP["cell"]: DEEP}.items():
        folder = tmp_path_factory.mktemp(cell)
        result = run_script(params, folder)
        assert result.returncode == 0, result.stderr
        folders[cell] = folder
    return folders


@pytest.fixture(scope="module")
def drawn(drawings):
    return {cell: read_back(drawings[cell] / "out.gds") for cell in CASES}


@pytest.mark.parametrize("cell", sorted(CASES))
def test_drawn_placement(cell, drawn):
    params = CASES[cell]
    grid, centres, centre = drawn[cell]
    expected = [[net if net != DUMMY else "VSS" for net in row]
                for row in placement(params["units"], params["rows"], params["dummies_per_end"])]
    assert grid == expected
    for net, count in params["units"].items():
        spots = centres[net]
        assert len(spots) == count
        assert sum(x for x, _ in spots) / count == pytest.approx(centre[0], abs=1e-3)
        assert sum(y for _, y in spots) / count == pytest.approx(centre[1], abs=1e-3)


@pytest.mark.parametrize("cell", ["tail_mirror_s", "tail_mirror_t"])
def test_drawn_row_as_before(cell, drawn):
    grid, _, _ = drawn[cell]
    assert grid == [[net if net != DUMMY else "VSS" for net in ROW]]


@pytest.mark.parametrize("cell, rows, columns", [("tail_mirror_main", 5, 9), ("tail_mirror_latch", 6, 11),
                                                 ("tail_mirror_buffer", 3, 6)])
def test_vco_arrays(cell, rows, columns, drawn):
    grid, _, _ = drawn[cell]
    assert (len(grid), len(grid[0])) == (rows + 2, columns + 2)


@pytest.mark.parametrize("cell", sorted(CASES) + [DEEP["cell"]])
def test_drawn_cell_passes_the_layout_check(cell, drawings):
    params = CASES.get(cell, DEEP)
    results = check(drawings[cell] / "out.gds", drawings[cell] / "params.json")
    assert all(result.ok for result in results), [result.line() for result in results if not result.ok]
    count = params["dummies"] * params["ng_unit"]
    assert f"dummies {count} devices (expected {params['dummies']} dummies x {params['ng_unit']} gates = {count})" \
        in [result.text for result in results]
    rows = placement(params["units"], params["rows"], params["dummies_per_end"])
    assert len([result for result in results if result.text.startswith("pitch row ")]) == len(rows)


# SCRIPT FAILURES
def _main_params(**changes):
    return {**CASES["tail_mirror_main"], **changes}


@pytest.mark.parametrize("params, says", [
    (None, "cannot read"),
    ("{\"cell\": \"broken\", ", "cannot read"),
    ("[1, 2]", "does not hold a parameter map"),
    (_main_params(rows=0), "rows = 0"),
    (_main_params(rows=2), "do not fill 2 rows"),
    (_main_params(units={"IREF": 5, "OUT1": 10, "OUT2": 9, "OUT3": 10, "OUT4": 11}), "odd unit count"),
    (_main_params(w_unit_um=5.5), "finger width 2.75 um cannot carry the 4 drain tracks"),
    (_main_params(l_um=10.01), "over 10"),
    ({key: value for key, value in CASES["tail_mirror_main"].items() if key != "units"}, "missing units"),
], ids=["missing", "garbled", "not_a_map", "rows_0", "uneven_rows", "two_odd", "tracks_past_limit", "l_10.01",
        "no_units"])
def test_script_refuses(params, says, tmp_path):
    result = run_script(params, tmp_path)
    assert result.returncode != 0
    assert "ERROR: tail_mirror" in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_script_draws_tracks_at_limit(tmp_path):
    result = run_script(_main_params(w_unit_um=5.52), tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").exists()

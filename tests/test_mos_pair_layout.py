import json
import os
import subprocess

import pytest

from conftest import ROOT
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.mos_pair.layout import DUMMY, KEYS, PATTERNS, PORTS, arrangement
from ovate_cells.cells.mos_pair.params import resolve
from ovate_cells.checks.layout import check
from ovate_cells.kit import FINGER_MIN_UM, GRID_UM, L_MAX_UM, L_MIN_UM

SCRIPT = ROOT / "ovate_cells" / "cells" / "mos_pair" / "layout.py"
CASES = ROOT / "tests" / "cases" / "primitives" / "mos_pair.toml"
RESOLVED = load_cases(CASES)
STEP_UM = 0.005             # layout grid
PAIR = {"name": "pair", "model": "sg13_lv_nmos", "id_ua": 20, "l_um": 1.0, "ic": 2.0, "units": 2}

# the cases, mos_pair_p25 as ABBA, and six-unit rows of both patterns
VARIANTS = RESOLVED + [
    resolve({"name": "pair_p25_abba", "model": "sg13_lv_pmos", "id_ua": 25, "l_um": 1.0, "ic": 1.0, "units": 4}),
    resolve({"name": "pair_n_abab6", "model": "sg13_lv_nmos", "id_ua": 60, "l_um": 0.3, "ic": 1.0, "units": 6,
             "pattern": "ABAB", "max_finger_um": 1.0, "dummies_per_end": 2}),
    resolve({"name": "pair_p_abba6", "model": "sg13_lv_pmos", "id_ua": 30, "l_um": 0.5, "ic": 2.0, "units": 6,
             "max_finger_um": 1.5}),
]

# LAYERS (layer, datatype)
GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def run_layout(params_path, tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
               TMPDIR=str(tmp_path))
    out = tmp_path / "out.gds"
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"params={params_path}", "-rd", f"out={out}"],
                            env=env, capture_output=True, text=True)
    return result, out


def write_params(params, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


# ARRANGEMENT
@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("units", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [1, 2])
def test_arrangement_shares_one_centroid(pattern, units, dummies):
    slots = arrangement(units, dummies, pattern)
    assert slots[:dummies] == slots[-dummies:] == [DUMMY] * dummies
    assert DUMMY not in slots[dummies:-dummies]
    first = [k for k, net in enumerate(slots) if net == "D1"]
    second = [k for k, net in enumerate(slots) if net == "D2"]
    assert len(first) == len(second) == units
    assert sum(first) == sum(second)


def test_abab_mirrors_its_half():
    assert arrangement(4, 1, "ABAB")[1:-1] == ["D1", "D2", "D1", "D2", "D2", "D1", "D2", "D1"]
    assert arrangement(4, 1, "ABBA")[1:-1] == ["D1", "D2", "D2", "D1", "D1", "D2", "D2", "D1"]
    assert arrangement(2, 1, "ABAB") == arrangement(2, 1, "ABBA")


@pytest.mark.parametrize("units, dummies, pattern, says", [
    (3, 1, "ABAB", "units = 3 is odd"),
    (3, 1, "ABBA", "units = 3 is odd"),
    (1, 1, "ABAB", "at least 2"),
    (0, 1, "ABBA", "at least 2"),
    (4.0, 1, "ABBA", "whole number"),
    (True, 1, "ABBA", "whole number"),
    (2, 0, "ABBA", "dummies_per_end"),
    (2, 1, "AABB", "pattern"),
    (2, 1, "abab", "pattern"),
])
def test_arrangement_refuses(units, dummies, pattern, says):
    with pytest.raises(ValueError, match=says):
        arrangement(units, dummies, pattern)


# CASES
def test_pattern_defaults_to_abba():
    assert resolve(PAIR)["pattern"] == "ABBA"
    assert resolve(dict(PAIR, units=4))["row"] == arrangement(4, 1, "ABBA")
    assert resolve(dict(PAIR, units=4, pattern="ABAB"))["row"] == arrangement(4, 1, "ABAB")


def test_cases_hold_both_patterns():
    assert {params["pattern"] for params in RESOLVED} == set(PATTERNS)
    assert any(params["pattern"] == "ABAB" and params["units"] >= 4 for params in RESOLVED)


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("units", [3, 5])
def test_case_refuses_odd_units(pattern, units):
    with pytest.raises(CaseError, match=f"units = {units} is odd, and pattern {pattern}"):
        resolve(dict(PAIR, units=units, pattern=pattern))


@pytest.mark.parametrize("pattern", ["AABB", "", 1, None])
def test_case_refuses_unknown_pattern(pattern):
    with pytest.raises(CaseError, match="pattern"):
        resolve(dict(PAIR, pattern=pattern))


# LAYOUT REFUSALS
GOOD = resolve(PAIR)


def changed(**changes):
    """The resolved pair without its row, which the layout checks only when it is given."""
    params = {key: value for key, value in GOOD.items() if key != "row"}
    params.update(changes)
    return params


def without(key):
    return {name: value for name, value in GOOD.items() if name != key}


@pytest.mark.parametrize("params, says", [
    (changed(pattern="ABAB", units=3), "units = 3 is odd, and pattern ABAB"),
    (changed(units=3), "units = 3 is odd, and pattern ABBA"),
    (changed(units=0), "units = 0 must be a whole number of at least 2"),
    (changed(units=1), "units = 1 must be a whole number of at least 2"),
    (changed(pattern="AABB"), "pattern = 'AABB'"),
    (changed(dummies_per_end=0), "dummies_per_end = 0"),
    (dict(GOOD, units=4), "is not the ABBA order"),
    (changed(model="sg13_hv_nmos"), "model 'sg13_hv_nmos' is not drawn"),
    (changed(ports=["D2", "D1", "G1", "G2", "S", "B"]), "ports must be D1 D2 G1 G2 S B"),
    (changed(ng_unit=0), "ng_unit = 0"),
    (changed(l_um=round(L_MIN_UM - GRID_UM, 6)), "under 0.13"),
    (changed(l_um=round(L_MAX_UM + GRID_UM, 6)), "over 10"),
    (changed(model="sg13_lv_pmos", l_um=round(L_MIN_UM - GRID_UM, 6)), "under 0.13"),
    (changed(ng_unit=1, w_unit_um=round(FINGER_MIN_UM - GRID_UM, 6)), "under 0.3"),
    (changed(ng_unit=1, w_unit_um=round(FINGER_MIN_UM + GRID_UM / 2, 6)), "not a multiple of 10 nm"),
    (changed(l_um="1u"), "must be numbers"),
] + [(without(key), f"missing {key}") for key in KEYS], ids=lambda value: value if isinstance(value, str) else "")
def test_layout_refuses(params, says, tmp_path):
    result, out = run_layout(write_params(params, tmp_path), tmp_path)
    assert result.returncode != 0
    assert "ERROR: mos_pair" in result.stderr and says in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text, says", [
    ('{"cell": "pair", "units": ', "cannot read"),
    ("[1, 2]", "does not hold a parameter map"),
    ("", "cannot read"),
])
def test_layout_refuses_garbled_file(text, says, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(text)
    result, out = run_layout(path, tmp_path)
    assert result.returncode != 0
    assert "ERROR: mos_pair" in result.stderr and says in result.stderr
    assert not out.exists()


def test_layout_refuses_missing_file(tmp_path):
    result, out = run_layout(tmp_path / "absent.json", tmp_path)
    assert result.returncode != 0
    assert "ERROR: mos_pair: cannot read" in result.stderr
    assert not out.exists()


def test_layout_without_arguments_fails():
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR: mos_pair" in result.stderr


# DRAWN ROWS
def read_back(gds):
    """Every PCell instance from left to right, as (gate x in um, source net, drain net, gate net),
    and the layout's nets by name, traced from the port labels through poly, contacts, metals and vias."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {spec: netlist.make_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")
              for spec in (GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3)}
    for region in layers.values():
        netlist.connect(region)
    for lower, upper in ((GATPOLY, CONT), (CONT, METAL1), (METAL1, VIA1), (VIA1, METAL2), (METAL2, VIA2),
                         (VIA2, METAL3)):
        netlist.connect(layers[lower], layers[upper])
    for metal, spec in LABELS.items():
        texts = netlist.make_text_layer(layout.layer(*spec), f"{metal}_label")
        netlist.connect(layers[{"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}[metal]], texts)
    netlist.extract_netlist()

    def boxes(cell, spec):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    def net_at(spec, trans, box):
        net = netlist.probe_net(layers[spec], (trans * box.center()).to_dtype(layout.dbu))
        return net.name if net else None

    units = []
    for instance in top.each_inst():
        trans = instance.cplx_trans
        strips, fingers = boxes(instance.cell, METAL1), boxes(instance.cell, GATPOLY)
        gate = db.Box()
        for finger in fingers:
            gate += finger
        gate = gate.transformed(trans)
        units.append((gate.center().x * layout.dbu, net_at(METAL1, trans, strips[0]),
                      net_at(METAL1, trans, strips[1]), net_at(GATPOLY, trans, fingers[0])))
    units.sort()

    labels = {}
    for metal, spec in LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            labels[shape.text_string] = metal
    circuit = next(netlist.netlist().each_circuit_top_down())
    nets = {net.name: net for net in circuit.each_net()}
    areas = {name: {spec: netlist.shapes_of_net(net, layers[spec], True).area() for spec in (METAL2, METAL3)}
             for name, net in nets.items()}
    return units, labels, areas


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    """Folder of every variant, with its params.json and out.gds."""
    folders = {}
    for params in VARIANTS:
        folder = tmp_path_factory.mktemp(params["cell"])
        result, _ = run_layout(write_params(params, folder), folder)
        assert result.returncode == 0, result.stderr
        folders[params["cell"]] = folder
    return folders


@pytest.fixture(scope="module")
def drawn(drawings):
    return {cell: read_back(folder / "out.gds") for cell, folder in drawings.items()}


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_row_follows_pattern(drawn, params):
    units, _, _ = drawn[params["cell"]]
    drains = [drain for _, _, drain, _ in units]
    assert drains == ["B" if net == DUMMY else net for net in params["row"]]
    for _, source, drain, gate in units:
        if drain == "B":
            assert (source, gate) == ("B", "B")
        else:
            assert source == "S"
            assert gate == "G" + drain[1]


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_row_ends_in_dummies(drawn, params):
    units, _, _ = drawn[params["cell"]]
    ends = params["dummies_per_end"]
    assert [drain for _, _, drain, _ in units[:ends] + units[-ends:]] == ["B"] * (2 * ends)
    assert "B" not in [drain for _, _, drain, _ in units[ends:-ends]]


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_sides_share_one_centroid(drawn, params):
    units, _, _ = drawn[params["cell"]]
    centroids = {}
    for side in ("D1", "D2"):
        places = [x for x, _, drain, _ in units if drain == side]
        assert len(places) == params["units"]
        centroids[side] = sum(places) / len(places)
    assert abs(centroids["D1"] - centroids["D2"]) <= STEP_UM


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_ports_labelled_on_metal(drawn, params):
    _, labels, areas = drawn[params["cell"]]
    assert set(labels) == set(PORTS)
    assert set(areas) == set(PORTS)


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_sides_wired_alike(drawn, params):
    _, _, areas = drawn[params["cell"]]
    for first, second in (("D1", "D2"), ("G1", "G2")):
        assert areas[first] == areas[second]
        assert areas[first][METAL3] > 0


@pytest.mark.parametrize("params", VARIANTS, ids=lambda params: params["cell"])
def test_drawn_row_passes_the_layout_check(drawings, params):
    folder = drawings[params["cell"]]
    results = check(folder / "out.gds", folder / "params.json")
    assert all(result.ok for result in results), [result.line() for result in results if not result.ok]
    per_end, gates = params["dummies_per_end"], params["ng_unit"]
    count = 2 * per_end * gates
    assert f"dummies {count} devices (expected 2 x {per_end} per end x {gates} gates = {count})" \
        in [result.text for result in results]
    assert len([result for result in results if result.text.startswith("pitch row 1 ")]) == 1

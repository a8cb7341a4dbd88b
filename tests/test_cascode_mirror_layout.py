import json
import os
import subprocess

import pytest

from conftest import ROOT
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.cascode_mirror.params import resolve
from ovate_cells.checks.layout import check
from ovate_cells.kit import FINGER_MIN_UM, GRID_UM, L_MAX_UM, L_MIN_UM

SCRIPT = ROOT / "ovate_cells" / "cells" / "cascode_mirror" / "layout.py"
CASES = ROOT / "tests" / "cases" / "primitives" / "cascode_mirror.toml"
RESOLVED = {params["cell"]: params for params in load_cases(CASES)}
UNIT_GAP_UM = 0.6
NM = 1e-3

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABELS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3}

# Cases past the drawn ones, each picking a greatest value the other way round
VARIANTS = {
    # cascode wider than the mirror unit, and the mirror unit's strap the wider one
    "wide_cascode": {"bias": "lv_branch", "id_out_ua": 200, "l_um": 0.5, "ic": 10, "l_cascode_um": 0.13,
                     "ic_cascode": 1, "outputs": 3, "units_out": 2, "units_ref": 2, "id_bias_ua": 150,
                     "max_finger_um": 1.5},
    # the cascode's strap the wider one
    "short_mirror": {"bias": "stacked_diode", "id_out_ua": 10, "l_um": 0.13, "ic": 1, "l_cascode_um": 1,
                     "ic_cascode": 1, "outputs": 2, "units_out": 2, "units_ref": 2},
    # bias device taller than the cascode unit
    "tall_bias": {"model": "sg13_lv_pmos", "bias": "lv_branch", "id_out_ua": 20, "l_um": 0.5, "ic": 1,
                  "l_cascode_um": 0.3, "ic_cascode": 5, "outputs": 2, "units_out": 2, "units_ref": 2,
                  "id_bias_ua": 60},
    # fingers at 0.3 um and L at 0.13 um
    "narrowest": {"bias": "stacked_diode", "id_out_ua": 2, "l_um": 0.13, "ic": 1, "l_cascode_um": 0.13,
                  "ic_cascode": 1, "outputs": 2, "units_out": 2, "units_ref": 2},
    "pmos_stacked": {"model": "sg13_lv_pmos", "bias": "stacked_diode", "id_out_ua": 30, "l_um": 1, "ic": 5,
                     "l_cascode_um": 0.5, "ic_cascode": 2, "outputs": 1, "units_out": 2, "units_ref": 4,
                     "dummies_per_end": 2},
}
DRAWN = {**RESOLVED, **{name: resolve({"name": name, **case}) for name, case in VARIANTS.items()}}


def draw(params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    path.write_text(params if isinstance(params, str) else json.dumps(params))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"params={path}",
                           "-rd", f"out={folder / 'cell.gds'}"], env=env, capture_output=True, text=True)


# READ BACK
def read_back(gds, params):
    """Every PCell instance of the cell with its Activ box and the nets of its strips and gates."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = [l2n.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")
                  for spec in (GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3)]
    for layer in conductors:
        l2n.connect(layer)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    for text, metal in LABELS.items():
        l2n.connect(conductors[[GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3].index(metal)],
                    l2n.make_text_layer(layout.layer(*text), f"text_{text[0]}"))
    l2n.extract_netlist()
    poly, metal1 = conductors[0], conductors[2]

    def net(layer, point):
        found = l2n.probe_net(layer, point)
        assert found is not None, f"nothing at {point}"
        return found.cluster_id, found.name or ""

    units = []
    for instance in top.each_inst():
        cell, trans = instance.cell, instance.dcplx_trans
        activ = trans * cell.dbbox_per_layer(layout.layer(*ACTIV))
        strips = [trans * shape.dbbox().center() for shape in cell.shapes(layout.layer(*METAL1)).each()]
        gates = [trans * shape.dbbox().center() for shape in cell.shapes(layout.layer(*GATPOLY)).each()]
        units.append({"activ": activ, "x": activ.center().x,
                      "nets": {net(metal1, point) for point in strips},
                      "gates": {net(poly, point) for point in gates}})

    labels = {shape.text_string for spec in LABELS for shape in top.shapes(layout.layer(*spec)).each()
              if shape.is_text()}
    ring = db.Region(top.shapes(layout.layer(*ACTIV))).merged()
    straps = db.Region(top.shapes(layout.layer(*METAL2))).merged()
    return units, labels, ring, straps, layout.dbu


def classify(units, params):
    """Rows of (x, device net) left to right, the bias devices, and the gate net of each row."""
    rail = params["rail"]
    bottoms = sorted({round(unit["activ"].bottom, 3) for unit in units})
    assert len(bottoms) == 2, f"units sit at {bottoms}, not in two rows"
    rows = {"mirror": [], "cascode": []}
    bias, middles, gates = [], {}, {"mirror": set(), "cascode": set()}
    for unit in units:
        names = {name for _, name in unit["nets"]}
        unit["dummy"] = names == {rail} and {name for _, name in unit["gates"]} == {rail}
        row = "mirror" if round(unit["activ"].bottom, 3) == bottoms[0] else "cascode"
        if row == "cascode" and not unit["dummy"] and names == {rail, "ICASC"}:
            bias.append(unit)
            continue
        rows[row].append(unit)
        if unit["dummy"]:
            continue
        gates[row] |= unit["gates"]
        if row == "cascode":
            middle = [net for net in unit["nets"] if not net[1]]
            drain = [name for _, name in unit["nets"] if name]
            assert len(middle) == 1 and len(drain) == 1, f"cascode unit at x = {unit['x']} has nets {unit['nets']}"
            middles[middle[0][0]] = drain[0]
    for row_name, row in rows.items():
        row.sort(key=lambda unit: unit["x"])
        for unit in row:
            if unit["dummy"]:
                unit["device"] = "DUMMY"
            elif row_name == "cascode":
                unit["device"] = next(name for _, name in unit["nets"] if name)
            else:
                middle = [cluster for cluster, name in unit["nets"] if name != rail]
                assert len(middle) == 1 and middle[0] in middles, f"mirror unit at x = {unit['x']} has no cascode"
                unit["device"] = middles[middle[0]]
                unit["middle"] = middle[0]
    return rows, bias, gates


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    """Folder of a drawn case or variant, with its params.json and cell.gds, drawn on first use."""
    folders = {}

    def get(name):
        if name not in folders:
            folder = tmp_path_factory.mktemp(name)
            result = draw(DRAWN[name], folder)
            assert result.returncode == 0, result.stderr
            folders[name] = folder
        return folders[name]
    return get


@pytest.fixture(scope="module")
def drawn(drawings):
    found = {}

    def get(name):
        if name not in found:
            found[name] = read_back(drawings(name) / "cell.gds", DRAWN[name])
        return found[name]
    return get


# COMMON CENTROID
@pytest.mark.parametrize("name", list(DRAWN))
def test_centroids_coincide_in_both_rows(drawn, name):
    params = DRAWN[name]
    units, _, _, _, _ = drawn(name)
    rows, _, _ = classify(units, params)
    centres = []
    for row_name, row in rows.items():
        for net, count in params["units"].items():
            places = [unit["x"] for unit in row if unit["device"] == net]
            assert len(places) == count, f"{row_name} row holds {len(places)} units of {net}"
            centres.append(sum(places) / count)
        assert len(row) == sum(params["units"].values()) + 2 * params["dummies_per_end"]
    assert max(centres) - min(centres) < NM


@pytest.mark.parametrize("name", list(DRAWN))
def test_outermost_units_are_dummies(drawn, name):
    params = DRAWN[name]
    rows, _, _ = classify(drawn(name)[0], params)
    ends = params["dummies_per_end"]
    for row in rows.values():
        flags = [unit["dummy"] for unit in row]
        assert flags == [True] * ends + [False] * (len(flags) - 2 * ends) + [True] * ends


@pytest.mark.parametrize("name", list(DRAWN))
def test_cascode_stands_over_its_mirror_unit(drawn, name):
    rows, _, _ = classify(drawn(name)[0], DRAWN[name])
    pairs = list(zip(rows["mirror"], rows["cascode"]))
    assert all(abs(low["x"] - high["x"]) < NM and low["device"] == high["device"] for low, high in pairs)
    steps = {round(right["x"] - left["x"], 3) for left, right in zip(rows["mirror"], rows["mirror"][1:])}
    assert len(steps) == 1


@pytest.mark.parametrize("name", list(DRAWN))
def test_gate_buses_follow_the_bias(drawn, name):
    params = DRAWN[name]
    units, labels, _, _, _ = drawn(name)
    rows, bias, gates = classify(units, params)
    assert len(gates["mirror"]) == 1 and len(gates["cascode"]) == 1
    (mirror_gate,), (cascode_gate,) = gates["mirror"], gates["cascode"]
    if params["bias"] == "lv_branch":
        assert (mirror_gate[1], cascode_gate[1]) == ("IREF", "ICASC")
        assert len(bias) == 1 and bias[0]["gates"] == {next(net for net in bias[0]["nets"] if net[1] == "ICASC")}
    else:
        reference = {unit["middle"] for unit in rows["mirror"] if unit["device"] == "IREF"}
        assert {mirror_gate[0]} == reference and cascode_gate[1] == "IREF"
        assert not bias
    assert set(params["ports"]) <= labels


@pytest.mark.parametrize("name", [name for name in DRAWN if DRAWN[name]["bias"] == "lv_branch"])
def test_bias_device_beside_the_rows_inside_its_ring(drawn, name):
    import klayout.db as db

    units, _, ring, _, dbu = drawn(name)
    rows, bias, _ = classify(units, DRAWN[name])
    right = max(unit["activ"].right for row in rows.values() for unit in row)
    assert bias[0]["activ"].left > right
    holes = [hole for polygon in ring.each() for hole in db.Region(polygon).holes().each()]
    box = bias[0]["activ"].to_itype(dbu)
    assert sum(hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2) for hole in holes) == 1


@pytest.mark.parametrize("name", ["wide_cascode", "short_mirror", "cascode_mirror_itot"])
def test_column_step_from_the_wider_unit_and_strap(drawn, name):
    import klayout.db as db

    units, _, _, straps, dbu = drawn(name)
    rows, _, _ = classify(units, DRAWN[name])
    widest = max(unit["activ"].width() for row in rows.values() for unit in row)
    strap_widths = []
    for row in rows.values():
        active = [unit["activ"] for unit in row if not unit["dummy"]]
        band = db.Region(db.DBox(min(box.left for box in active), active[0].bottom,
                                 max(box.right for box in active), active[0].top).to_itype(dbu))
        strap_widths += [polygon.bbox().width() * dbu for polygon in (straps & band).each()]
    step = rows["mirror"][1]["x"] - rows["mirror"][0]["x"]
    assert step == pytest.approx(widest + max(UNIT_GAP_UM, *strap_widths), abs=NM)


@pytest.mark.parametrize("name", list(DRAWN))
def test_drawn_cell_passes_the_layout_check(drawings, name):
    params = DRAWN[name]
    results = check(drawings(name) / "cell.gds", drawings(name) / "params.json")
    assert all(result.ok for result in results), [result.line() for result in results if not result.ok]
    per_end, mirror, cascode = params["dummies_per_end"], params["ng_unit"], params["ng_cascode"]
    count = 2 * per_end * (mirror + cascode)
    assert f"dummies {count} devices (expected 2 x {per_end} per end x ({mirror} + {cascode}) gates = {count})" \
        in [result.text for result in results]
    # the bias device of lv_branch stands in a compartment of its own, which the pitch does not read
    pitches = [result.text.split(" y=")[0] for result in results if result.text.startswith("pitch row ")]
    assert pitches == ["pitch row 1", "pitch row 2.1" if params["bias"] == "lv_branch" else "pitch row 2"]


# REFUSALS
def _itot(**changes):
    params = dict(RESOLVED["cascode_mirror_itot"])
    for key in ("w_unit_um", "w_cascode_um", "w_bias_um"):
        finger = changes.pop(key.replace("w_", "finger_"), None)
        if finger is not None:
            params[key] = round(finger * params[key.replace("w_", "ng_").replace("_um", "")], 6)
    params.update(changes)
    return params


def _without(key, name="cascode_mirror_itot"):
    return {other: value for other, value in RESOLVED[name].items() if other != key}


@pytest.mark.parametrize("params, says", [
    (_itot(finger_unit_um=FINGER_MIN_UM - GRID_UM), "mirror unit: finger width = 0.29 um is under 0.3"),
    (_itot(finger_cascode_um=FINGER_MIN_UM + GRID_UM / 2), "cascode unit: finger width = 0.305 um is not a multiple"),
    (_itot(finger_bias_um=FINGER_MIN_UM - GRID_UM), "bias device: finger width = 0.29 um is under 0.3"),
    (_itot(l_um=round(L_MIN_UM - GRID_UM, 6)), "mirror unit: L = 0.12 um is under 0.13"),
    (_itot(l_cascode_um=round(L_MAX_UM + GRID_UM, 6)), "cascode unit: L = 10.01 um is over 10"),
    (_itot(ng_cascode=0), "ng_cascode = 0"),
    (_itot(dummies_per_end=0), "dummies_per_end = 0"),
    (_itot(units={"IREF": 2, "OUT1": 3, "OUT2": 2}), "units['OUT1'] = 3"),
    (_itot(model="sg13_hv_pmos"), "model 'sg13_hv_pmos' is not drawn"),
    (_itot(rail="VSS"), "rail 'VSS' does not suit sg13_lv_pmos"),
    (_itot(bias="folded"), "bias 'folded' must be one of"),
    (_itot(ports=["IREF", "OUT1", "OUT2", "ICASC", "VDD"]), "ports must be IREF ICASC OUT1 OUT2 VDD"),
    (_without("w_bias_um"), "missing w_bias_um"),
    (_without("units", "cascode_mirror_s"), "missing units"),
], ids=["unit_finger_0.29", "cascode_finger_off_grid", "bias_finger_0.29", "l_0.12", "l_cascode_10.01",
        "ng_0", "no_dummies", "odd_units", "model", "rail", "bias", "port_order", "no_bias_width", "no_units"])
def test_refuses_past_limit(params, says, tmp_path):
    result = draw(params, tmp_path)
    assert result.returncode != 0
    assert f"ERROR: cascode_mirror: {tmp_path / 'params.json'}: " in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "cell.gds").exists()


@pytest.mark.parametrize("text, says", [
    ('{"cell": "cascode_mirror_s", ', "cannot read"),
    ("[1, 2]", "does not hold a parameter map"),
    ("", "cannot read"),
])
def test_refuses_garbled_json(text, says, tmp_path):
    result = draw(text, tmp_path)
    assert result.returncode != 0
    assert "ERROR: cascode_mirror: " in result.stderr and str(tmp_path / "params.json") in result.stderr
    assert says in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_refuses_missing_json(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"params={tmp_path / 'none.json'}",
                             "-rd", f"out={tmp_path / 'cell.gds'}"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR: cascode_mirror: cannot read" in result.stderr and "No such file" in result.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_refuses_without_arguments(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=dict(os.environ, TMPDIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR: cascode_mirror: give -rd params=CELL.json -rd out=CELL.gds" in result.stderr

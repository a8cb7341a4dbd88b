import json
import os
import subprocess

import pytest

from conftest import ROOT
from ovate_cells.cells.cases import has_layout, load_cases, render
from ovate_cells.cells.hbt_pair.params import resolve as hbt_pair
from ovate_cells.cells.tail_mirror.params import resolve as tail_mirror
from ovate_cells.kit import FINGER_MIN_UM, GRID_UM, L_MAX_UM, L_MIN_UM, NPN_NX_MAX
from ovate_cells.sizing import SizingError

CASES = ROOT / "tests" / "cases" / "primitives"
RESOLVED = load_cases(CASES)
CENTRAL = [params for params in RESOLVED if params["kind"] in ("tail_mirror", "hbt_pair")]
DRAWN = [params["cell"] for params in RESOLVED if has_layout(params["kind"])]
KLAYOUT_ENV = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
MIRROR = {"name": "bad_mirror", "id_out_ua": 50, "l_um": 1.0, "ic": 1.5, "outputs": 4, "units_out": 2, "units_ref": 2}


def expected_devices(params):
    if params["kind"] == "tail_mirror":
        return "nmos", sum(params["units"].values()) + params["dummies"]
    return "npn13G2", 2


# NETLISTS
@pytest.mark.parametrize("params", CENTRAL, ids=lambda params: params["cell"])
def test_netlist_device_count(params):
    netlist = render(params)
    prefix = "XM" if params["kind"] == "tail_mirror" else "XQ"
    devices = [line for line in netlist.splitlines() if line.startswith(prefix)]
    assert len(devices) == expected_devices(params)[1]
    assert f".subckt {params['cell']} {' '.join(params['ports'])}" in netlist


def test_mirror_width_from_sizing():
    params = tail_mirror(dict(MIRROR, name="sized"))
    assert params["ic"] == pytest.approx(1.5, rel=0.01)
    assert params["w_unit_um"] * 2 == pytest.approx(50e-6 * 1.0 / (params["i0_a"] * 1.5), rel=0.01)


# SIZES THE KIT CANNOT DRAW
def test_mirror_finger_too_narrow():
    with pytest.raises(SizingError, match="PCell cannot draw"):
        tail_mirror(dict(MIRROR, id_out_ua=0.4, l_um=0.13, ic=10.0))


@pytest.mark.parametrize("key", ["units_out", "units_ref"])
@pytest.mark.parametrize("count", [1, 3, 0])
def test_mirror_unit_count_not_even(key, count):
    with pytest.raises(SizingError, match=key):
        tail_mirror(dict(MIRROR, **{key: count}))


def test_mirror_missing_key():
    case = dict(MIRROR)
    del case["ic"]
    with pytest.raises(SizingError, match="lacks ic"):
        tail_mirror(case)


@pytest.mark.parametrize("nx", [0, 11, 1.5])
def test_hbt_nx_outside_pcell(nx):
    with pytest.raises(SizingError, match="nx"):
        hbt_pair({"name": "bad_pair", "nx": nx})


def test_hbt_nx_at_both_ends():
    assert hbt_pair({"name": "pair", "nx": 1})["nx"] == 1
    assert hbt_pair({"name": "pair", "nx": 10})["nx"] == 10


# CASES FILE
def test_cases_missing(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        load_cases(tmp_path / "none.toml")


def test_cases_garbled(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[tail_mirror]\nname = \n")
    with pytest.raises(SizingError, match="TOML"):
        load_cases(path)


def test_cases_unknown_primitive(tmp_path):
    path = tmp_path / "unknown.toml"
    path.write_text("[[spiral]]\nname = \"x\"\n")
    with pytest.raises(SizingError, match="spiral"):
        load_cases(path)


def test_cases_repeated_name(tmp_path):
    path = tmp_path / "repeated.toml"
    path.write_text("[[hbt_pair]]\nname = \"p\"\nnx = 1\n[[hbt_pair]]\nname = \"p\"\nnx = 2\n")
    with pytest.raises(SizingError, match="repeat the cell name p$"):
        load_cases(path)


def test_cases_repeated_name_across_files(tmp_path):
    (tmp_path / "a.toml").write_text("[[hbt_pair]]\nname = \"p\"\nnx = 1\n")
    (tmp_path / "b.toml").write_text("[[hbt_pair]]\nname = \"p\"\nnx = 2\n")
    with pytest.raises(SizingError, match="repeat the cell name p$"):
        load_cases(tmp_path)


def test_cases_folder_empty(tmp_path):
    with pytest.raises(SizingError, match="holds no .toml file"):
        load_cases(tmp_path)


def test_cases_folder_reads_every_file(tmp_path):
    (tmp_path / "a.toml").write_text("[[hbt_pair]]\nname = \"p\"\nnx = 1\n")
    (tmp_path / "b.toml").write_text("[[hbt_pair]]\nname = \"q\"\nnx = 2\n")
    assert [params["cell"] for params in load_cases(tmp_path)] == ["p", "q"]


GARBLED = {
    "npn_emitter.toml": ("long_emitter", "0.9 x 0.07 um emitter"),
    "l_um_bool.toml": ("bool_length", "l_um = True"),
    "outputs_bool.toml": ("bool_outputs", "outputs = True"),
    "w_um.toml": ("typed_width", "unknown keys w_um"),
    "max_fingers_um.toml": ("misspelt_finger", "unknown keys max_fingers_um"),
    "no_dummies.toml": ("no_dummies", "dummies_per_end = 0"),
}


@pytest.mark.parametrize("file", sorted(GARBLED))
def test_garbled_case_names_case_and_file(file):
    name, says = GARBLED[file]
    with pytest.raises(SizingError) as error:
        load_cases(ROOT / "tests" / "cases" / "garbled" / file)
    assert file in str(error.value)
    assert f"case '{name}'" in str(error.value)
    assert says in str(error.value)


def test_garbled_case_stops_make_with_one_message():
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "CASES=tests/cases/garbled/w_um.toml",
                             "netlists"], capture_output=True, text=True)
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert output.count("unknown keys w_um") == 1
    assert "ovate_cells.cells.cases" not in output


# LAYOUT GENERATORS
SCRIPTS = {"tail_mirror.py": ROOT / "ovate_cells" / "cells" / "tail_mirror" / "layout.py",
           "hbt_pair.py": ROOT / "ovate_cells" / "cells" / "hbt_pair" / "layout.py",
           "merge.py": ROOT / "ovate_cells" / "layout" / "merge.py"}


def run_layout_script(script, params, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPTS[script]),
                           "-rd", f"params={path}", "-rd", f"out={tmp_path / 'out.gds'}"],
                          env=KLAYOUT_ENV, capture_output=True, text=True)


def _mirror_with(**changes):
    params = tail_mirror(dict(MIRROR, name="past_limit"))
    finger = changes.pop("finger_um", None)
    if finger is not None:
        params["w_unit_um"] = round(finger * params["ng_unit"], 6)
    params.update(changes)
    return params


# one step past each limit of the PCells
@pytest.mark.parametrize("script, params, says", [
    ("tail_mirror.py", _mirror_with(finger_um=FINGER_MIN_UM - GRID_UM), "under 0.3"),
    ("tail_mirror.py", _mirror_with(finger_um=FINGER_MIN_UM + GRID_UM / 2), "not a multiple of 10 nm"),
    ("tail_mirror.py", _mirror_with(l_um=round(L_MIN_UM - GRID_UM, 6)), "under 0.13"),
    ("tail_mirror.py", _mirror_with(l_um=round(L_MAX_UM + GRID_UM, 6)), "over 10"),
    ("tail_mirror.py", _mirror_with(dummies_per_end=0), "dummies_per_end"),
    ("hbt_pair.py", dict(hbt_pair({"name": "pair", "nx": 1}), nx=NPN_NX_MAX + 1), "nx = 11"),
    ("hbt_pair.py", dict(hbt_pair({"name": "pair", "nx": 1}), le_um=1.0), "emitter"),
], ids=["finger_0.29", "finger_off_grid", "l_0.12", "l_10.01", "no_dummies", "nx_11", "emitter_1.0"])
def test_generator_refuses_past_limit(script, params, says, tmp_path):
    result = run_layout_script(script, params, tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("script", ["tail_mirror.py", "hbt_pair.py", "merge.py"])
def test_generator_without_arguments_fails(script):
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPTS[script])],
                            env=KLAYOUT_ENV, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR" in result.stderr


@pytest.mark.parametrize("cells", ["", "no_such_cell.gds"])
def test_merge_without_cells_fails(cells, tmp_path):
    out = tmp_path / "library.gds"
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPTS["merge.py"]),
                             "-rd", f"out={out}", "-rd", f"cells={cells}"],
                            env=KLAYOUT_ENV, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR: merge" in result.stderr
    assert not out.exists()


# COMMON-CENTROID ARRANGEMENT
@pytest.mark.parametrize("units", [
    {"IREF": 2, "OUT1": 2, "OUT2": 2, "OUT3": 2, "OUT4": 2},
    {"IREF": 2, "OUT1": 4, "OUT2": 4},
    {"IREF": 4, "OUT1": 2},
    {"OUT1": 6, "IREF": 2},
])
def test_arrangement_centroids_coincide(units):
    from ovate_cells.cells.tail_mirror.layout import DUMMY, arrangement

    slots = arrangement(units, 1)
    assert slots[0] == slots[-1] == DUMMY
    assert slots == slots[::-1]
    middle = (len(slots) - 1) / 2
    for net, count in units.items():
        places = [index for index, name in enumerate(slots) if name == net]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(middle)


@pytest.mark.parametrize("units", [{}, {"IREF": 3}, {"IREF": 2, "OUT1": 0}, {"IREF": 2, "VSS": 2}])
def test_arrangement_refuses(units):
    from ovate_cells.cells.tail_mirror.layout import arrangement

    with pytest.raises(ValueError):
        arrangement(units, 1)


def test_signoff_lists_every_case():
    import tomllib

    # A ring alone holds no device, which signoff's LVS refuses, so the rings are signed off inside the cells.
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(cell["name"] for cell in config["cell"]) == sorted(params["cell"] for params in RESOLVED
                                                                     if params["kind"] != "guard_ring")


def test_merged_library_holds_every_cell():
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "primitives.gds"))
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(DRAWN)




def test_lu_b_is_planned_for_every_front_end_cell():
    # A MIM array has no layer that LU.b reads, so make leaves LU.b out of its checks. make prints its
    # database here and runs nothing, because every makefile is up to date once make has built the tree.
    result = subprocess.run(["make", "-q", "-p", "checks"], cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("checks: ")]
    assert len(lines) == 1, result.stderr
    planned = set(lines[0].split()[1:])
    for params in RESOLVED:
        if not has_layout(params["kind"]):
            continue
        cell = params["cell"]
        assert {f"build/checks/{cell}.layout.txt", f"build/checks/{cell}.wide_metal.txt"} <= planned, cell
        assert (f"build/checks/{cell}.lu_b.txt" in planned) is (params["kind"] != "mim_array"), cell

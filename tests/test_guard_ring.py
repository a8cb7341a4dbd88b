import json
import os
import subprocess

import pytest

from conftest import ROOT
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.guard_ring.params import resolve
from ovate_cells.sizing import SizingError

SCRIPT = ROOT / "ovate_cells" / "cells" / "guard_ring" / "layout.py"
CASES = ROOT / "tests" / "cases" / "primitives" / "guard_ring.toml"
RING = {"name": "ring", "ring": "ptap", "inner_w_um": 5.0, "inner_h_um": 3.0}
WIDTH_MIN_UM = 0.30         # one 0.16 um contact with 0.07 um of Activ on both sides


def draw(params, tmp_path):
    path = tmp_path / "params.json"
    path.write_text(params if isinstance(params, str) else json.dumps(params))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"params={path}",
                             "-rd", f"out={tmp_path / 'ring.gds'}"], env=env, capture_output=True, text=True)
    return result


def shapes(gds, layer):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# CASES
def test_cases_give_both_rails():
    resolved = load_cases(CASES)
    assert {params["ring"]: params["ports"] for params in resolved} == {"ptap": ["VSS"], "ntap": ["VDD"]}


@pytest.mark.parametrize("change, says", [
    ({"ring": "nokit"}, "ring = 'nokit'"),
    ({"inner_w_um": 0}, "inner_w_um = 0"),
    ({"inner_h_um": -1.0}, "inner_h_um = -1.0"),
    ({"width_um": True}, "width_um = True"),
    ({"box_um": 3}, "unknown keys box_um"),
])
def test_case_refused(change, says):
    with pytest.raises(SizingError, match=says.replace("(", r"\(")):
        resolve({**RING, **change})


# DRAWING
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_one_polygon_with_one_hole(kind, tmp_path):
    params = resolve({**RING, "ring": kind})
    result = draw(params, tmp_path)
    assert result.returncode == 0, result.stderr
    for layer in ((1, 0), (8, 0)):
        polygons = list(shapes(tmp_path / "ring.gds", layer).each())
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
        hole = polygons[0].bbox().enlarged(-int(WIDTH_MIN_UM * 1000), -int(WIDTH_MIN_UM * 1000))
        assert (hole.width(), hole.height()) == (5000, 3000)


def test_ntap_ring_sits_in_its_well(tmp_path):
    result = draw(resolve({**RING, "ring": "ntap"}), tmp_path)
    assert result.returncode == 0, result.stderr
    well = shapes(tmp_path / "ring.gds", (31, 0))
    activ = shapes(tmp_path / "ring.gds", (1, 0))
    assert (activ - well).is_empty()
    assert well.bbox() == activ.bbox().enlarged(240, 240)
    assert shapes(tmp_path / "ring.gds", (14, 0)).is_empty()


def test_ring_just_at_the_narrowest_width(tmp_path):
    result = draw(dict(resolve(RING), width_um=WIDTH_MIN_UM), tmp_path)
    assert result.returncode == 0, result.stderr


def test_ring_narrower_than_one_contact_row(tmp_path):
    result = draw(dict(resolve(RING), width_um=WIDTH_MIN_UM - 0.005), tmp_path)
    assert result.returncode != 0
    assert "one contact row" in result.stderr
    assert not (tmp_path / "ring.gds").exists()


@pytest.mark.parametrize("params, says", [
    ('{"cell": "ring", ', "cannot read"),
    (json.dumps({"cell": "ring", "ring": "ptap"}), "lacks inner_w_um, inner_h_um, ports"),
    (json.dumps(dict(RING, cell="ring", ring="nokit", ports=["VSS"])), "kind 'nokit'"),
    (json.dumps(dict(RING, cell="ring", inner_w_um=0.0, ports=["VSS"])), "has no area"),
], ids=["garbled", "missing_keys", "nokit", "no_area"])
def test_script_refuses(params, says, tmp_path):
    result = draw(params, tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert not (tmp_path / "ring.gds").exists()

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from ovate_cells.checks import lu_b
from ovate_cells.checks.common import RULE_DECKS
from ovate_cells.layout.common import LAYERS

CASES = tomllib.loads((ROOT / "tests" / "cases" / "measure" / "lu_b.toml").read_text())["case"]
BY_NAME = {case["name"]: case for case in CASES}
KIT_DECKS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", *RULE_DECKS)
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
STEP = 0.01                 # um, the grid of the case coordinates

LINE = re.compile(r"^lu_b (?:largest=(?P<largest>\d+\.\d{3}) um at \((?P<x>-?\d+\.\d{3}), (?P<y>-?\d+\.\d{3})\) "
                  r"|(?P<none>no N\+ area outside NWell) "
                  r"|no contacted substrate tie for the N\+ area at \(-?\d+\.\d{3}, -?\d+\.\d{3}\) )"
                  r"limit=(?P<limit>\d+\.\d{3}) um (?P<verdict>pass|fail)$")


def nm(value):
    return round(value * 1000)


# DRAWING
def draw_case(cell, case):
    import klayout.db as db

    layout = cell.layout()

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    for x0, y0, x1, y1 in case.get("nplus", []):
        box("Activ", x0, y0, x1, y1)
    for key, contact, metal in (("ties", True, True), ("bare_ties", False, False), ("unwired_ties", True, False)):
        for x0, y0, x1, y1 in case.get(key, []):
            box("Activ", x0, y0, x1, y1)
            box("pSD", x0, y0, x1, y1)
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if contact:
                box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            if metal:
                reach = CONTACT / 2 + CONTACT_ENCLOSURE
                box("Metal1", x - reach, y - reach, x + reach, y + reach)
    for x0, y0, x1, y1 in case.get("nwell", []):
        box("NWell", x0, y0, x1, y1)


def write_case(case, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    draw_case(layout.create_cell(case["name"]), case)
    layout.write(str(path))
    return path


def run(argv, capsys):
    code = lu_b.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parsed(out):
    lines = out.splitlines()
    assert len(lines) == 1, out
    match = LINE.match(lines[0])
    assert match, f"unexpected output line {lines[0]!r}"
    return match


# EXPECTED DISTANCE
def counted(case):
    """N+ boxes outside every NWell box, and the contacted ties."""
    wells = case.get("nwell", [])
    areas = [area for area in case.get("nplus", [])
             if not any(well[0] <= area[0] and well[1] <= area[1] and area[2] <= well[2] and area[3] <= well[3]
                        for well in wells)]
    return areas, case.get("ties", [])


def to_ties(x, y, ties):
    distance = np.full(np.shape(x), np.inf)
    for x0, y0, x1, y1 in ties:
        dx = np.maximum(np.maximum(x0 - x, x - x1), 0.0)
        dy = np.maximum(np.maximum(y0 - y, y - y1), 0.0)
        distance = np.minimum(distance, np.hypot(dx, dy))
    return distance


def expected(case):
    """Largest distance (um) over the N+ boxes, sampled on the grid of the case coordinates."""
    areas, ties = counted(case)
    best = None
    for x0, y0, x1, y1 in areas:
        xs = np.linspace(x0, x1, round((x1 - x0) / STEP) + 1)
        ys = np.linspace(y0, y1, round((y1 - y0) / STEP) + 1)
        x, y = np.meshgrid(xs, ys)
        largest = float(to_ties(x, y, ties).max())
        best = largest if best is None else max(best, largest)
    return best


def test_cases_are_consistent():
    names = [case["name"] for case in CASES]
    assert len(names) == len(set(names))
    for case in CASES:
        largest = expected(case)
        if largest is None:
            assert not case["fails"], case["name"]
        else:
            assert (largest > 20.0 + 1e-9) == case["fails"], case["name"]


# PLANTED CASES
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_planted_case(case, tmp_path, capsys):
    code, out, err = run([write_case(case, tmp_path / "case.gds")], capsys)
    match = parsed(out)
    assert code == (1 if case["fails"] else 0), out + err
    assert match["verdict"] == ("fail" if case["fails"] else "pass")
    assert float(match["limit"]) == 20.0
    areas, ties = counted(case)
    if not areas:
        assert match["none"]
        return
    if not ties:
        assert match["largest"] is None and match["none"] is None
        return

    # the distance printed, and the one at the point printed, against the one worked out from the boxes
    largest = float(match["largest"])
    assert largest == pytest.approx(expected(case), abs=0.001)
    x, y = float(match["x"]), float(match["y"])
    assert any(x0 - 0.001 <= x <= x1 + 0.001 and y0 - 0.001 <= y <= y1 + 0.001 for x0, y0, x1, y1 in areas)
    assert float(to_ties(np.array(x), np.array(y), ties)) == pytest.approx(largest, abs=0.002)


@pytest.mark.parametrize("name, far", [("farther_on_the_right", 1), ("farther_on_the_left", 0),
                                       ("farther_beyond_on_the_right", 1), ("farther_beyond_on_the_left", 0)])
def test_farther_area_is_reported(name, far, tmp_path, capsys):
    case = BY_NAME[name]
    _, out, _ = run([write_case(case, tmp_path / "case.gds")], capsys)
    x0, _, x1, _ = case["nplus"][far]
    assert x0 <= float(parsed(out)["x"]) <= x1


def test_drawing_order_does_not_matter(tmp_path, capsys):
    case = dict(BY_NAME["farther_beyond_on_the_left"])
    outputs = []
    for order in (1, -1):
        case["nplus"] = BY_NAME["farther_beyond_on_the_left"]["nplus"][::order]
        outputs.append(run([write_case(case, tmp_path / "case.gds")], capsys)[1])
    assert outputs[0] == outputs[1]


def test_module_runs_from_the_command_line(tmp_path):
    gds = write_case(BY_NAME["edge_20_5"], tmp_path / "case.gds")
    result = subprocess.run([sys.executable, "-m", "ovate_cells.checks.lu_b", str(gds), "--layers", "ihp-sg13g2"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1, result.stdout + result.stderr
    match = parsed(result.stdout)
    assert (match["largest"], match["x"], match["verdict"]) == ("20.500", "21.500", "fail")
    assert result.stderr.startswith("ERROR: lu_b:")


# INPUTS THAT CANNOT BE MEASURED
def test_missing_gds(tmp_path, capsys):
    code, _, err = run([tmp_path / "absent.gds"], capsys)
    assert code == 2 and "missing" in err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    code, _, err = run([path], capsys)
    assert code == 2 and "cannot read" in err


def test_gds_without_top_cell(tmp_path, capsys):
    import klayout.db as db

    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, _, err = run([path], capsys)
    assert code == 2 and "0 top cells" in err


def test_gds_with_two_top_cells(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("edge_19_5", "edge_20_5"):
        draw_case(layout.create_cell(name), BY_NAME[name])
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, _, err = run([path], capsys)
    assert code == 2 and "2 top cells" in err


def test_unknown_layer_map(tmp_path, capsys):
    gds = write_case(BY_NAME["edge_19_5"], tmp_path / "case.gds")
    code, out, err = run([gds, "--layers", "nokit"], capsys)
    assert code == 2 and out == "" and "nokit" in err


# THE KIT'S TABLES
def fake_kit(root, rules=None, drop_layer=None, table_text=None):
    """A copy of the kit's layer definitions and rule table under root/ihp-sg13g2, changed as asked."""
    decks = root.joinpath("ihp-sg13g2", *RULE_DECKS)
    decks.mkdir(parents=True)
    definitions = open(os.path.join(KIT_DECKS, "layers_def.drc")).read()
    if drop_layer:
        definitions = re.sub(rf"^{drop_layer}\s*=.*$", "", definitions, flags=re.MULTILINE)
    (decks / "layers_def.drc").write_text(definitions)
    table = json.loads(open(os.path.join(KIT_DECKS, "sg13g2_tech_default.json")).read())
    for name, value in (rules or {}).items():
        if value is None:
            del table["drc_rules"][name]
        else:
            table["drc_rules"][name] = value
    (decks / "sg13g2_tech_default.json").write_text(table_text if table_text is not None else json.dumps(table))
    return root


def test_limit_comes_from_the_rule_table(tmp_path, monkeypatch, capsys):
    gds = write_case(BY_NAME["edge_19_5"], tmp_path / "case.gds")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", {"LU_b": 10.0})))
    code, out, _ = run([gds], capsys)
    match = parsed(out)
    assert code == 1 and match["limit"] == "10.000" and match["largest"] == "19.500"


def test_real_limit():
    _, limit = lu_b.kit_rules("ihp-sg13g2")
    table = json.loads(open(os.path.join(KIT_DECKS, "sg13g2_tech_default.json")).read())
    assert limit == table["drc_rules"]["LU_b"]


@pytest.mark.parametrize("change", [{"rules": {"LU_b": None}}, {"rules": {"LU_b": "twenty"}},
                                    {"rules": {"LU_b": 0}}, {"rules": {"LU_b": True}},
                                    {"table_text": "{ not json"}, {"drop_layer": "psd_drw"},
                                    {"drop_layer": "cont_drw"}],
                         ids=["no_lu_b", "text_lu_b", "zero_lu_b", "bool_lu_b", "garbled_table", "no_psd",
                              "no_cont"])
def test_broken_kit_tables(change, tmp_path, monkeypatch, capsys):
    gds = write_case(BY_NAME["edge_19_5"], tmp_path / "case.gds")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", **change)))
    code, out, err = run([gds], capsys)
    assert code == 2 and out == "" and err.startswith("ERROR: lu_b:")


def test_missing_kit(tmp_path, monkeypatch, capsys):
    gds = write_case(BY_NAME["edge_19_5"], tmp_path / "case.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    code, _, err = run([gds], capsys)
    assert code == 2 and "not installed" in err

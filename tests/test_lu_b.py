import importlib.util
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, patched_tree
from ovate_cells.checks import lu_b
from ovate_cells.checks.common import RULE_DECKS, drc_layers
from ovate_cells.layout.common import LAYERS

CASES = tomllib.loads((ROOT / "tests" / "cases" / "measure" / "lu_b.toml").read_text())["case"]
BY_NAME = {case["name"]: case for case in CASES}
STATED = [case for case in CASES if "worst_x" in case]
KIT_DECKS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", *RULE_DECKS)
BLOCKS = drc_layers("ihp-sg13g2", ("pwell_block", "nsd_block", "digisub_drw"))
DRAWN = {**LAYERS, "PWell:block": BLOCKS["pwell_block"], "nSD:block": BLOCKS["nsd_block"],
         "DigiSub": BLOCKS["digisub_drw"]}
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
STEP = 0.01                 # um, the grid of the case coordinates
BORDER = 0.001              # um, the inner border of DigiSub that the kit takes out of PWell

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
        cell.shapes(layout.layer(*DRAWN[name])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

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
    for key, name in (("nwell", "NWell"), ("pwell_block", "PWell:block"), ("nsd_block", "nSD:block"),
                      ("digisub", "DigiSub")):
        for x0, y0, x1, y1 in case.get(key, []):
            box(name, x0, y0, x1, y1)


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
def within(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def outside(box, blocks):
    """False for a box inside one of the blocks, True for one clear of all of them."""
    for block in blocks:
        if within(box, block):
            return False
        if overlaps(box, block):
            raise ValueError(f"box {box} partly overlaps {block}, which the expected distance does not model")
    return True


def contacted_part(tie, digisub):
    """The part of a tie box that holds its contact, once the DigiSub border is taken out of PWell."""
    met = [box for box in digisub if overlaps(tie, box)]
    if not met:
        return tie
    if len(met) > 1:
        raise ValueError(f"tie {tie} meets {len(met)} DigiSub boxes, which the expected distance does not model")
    x0, y0, x1, y1 = tie
    dx0, dy0, dx1, dy1 = met[0]
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    contact = (x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    inner = (dx0 + BORDER, dy0 + BORDER, dx1 - BORDER, dy1 - BORDER)
    if within(contact, inner):
        return max(x0, inner[0]), max(y0, inner[1]), min(x1, inner[2]), min(y1, inner[3])
    if overlaps(contact, met[0]):
        raise ValueError(f"the contact of tie {tie} lies on the DigiSub border")
    strips = [strip for strip in ((x0, y0, min(x1, dx0), y1), (max(x0, dx1), y0, x1, y1),
                                  (x0, y0, x1, min(y1, dy0)), (x0, max(y0, dy1), x1, y1))
              if strip[0] < strip[2] and strip[1] < strip[3]]
    if len(strips) != 1:
        raise ValueError(f"tie {tie} crosses more than one DigiSub edge, which the expected distance does not model")
    return strips[0]


def counted(case):
    """N+ boxes in PWell outside nSD:block, and the contacted parts of the ties in PWell.

    An N+ box that crosses a DigiSub edge is taken whole. The 1 nm border cut out of it moves the largest
    distance by at most 1 nm, and only where the worst point lies in the border.
    """
    wells = case.get("nwell", []) + case.get("pwell_block", [])
    areas = [area for area in case.get("nplus", []) if outside(area, wells + case.get("nsd_block", []))]
    ties = [contacted_part(tie, case.get("digisub", [])) for tie in case.get("ties", []) if outside(tie, wells)]
    return areas, ties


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


@pytest.mark.parametrize("case", STATED, ids=[case["name"] for case in STATED])
def test_stated_worst_point_is_off_corners_and_centres(case):
    areas, ties = counted(case)

    # without worst_y the worst point is any point of a vertical line across the N+ box
    _, bottom, _, top = case["nplus"][0]
    x, y = case["worst_x"], case.get("worst_y", (bottom + top) / 2)
    assert float(to_ties(np.array(x), np.array(y), ties)) == pytest.approx(expected(case), abs=1e-9)
    points = [point for x0, y0, x1, y1 in areas
              for point in ((x0, y0), (x0, y1), (x1, y0), (x1, y1), ((x0 + x1) / 2, (y0 + y1) / 2))]
    nearest = max(float(to_ties(np.array(px), np.array(py), ties)) for px, py in points)
    assert nearest < expected(case) - 0.1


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


@pytest.mark.parametrize("case", STATED, ids=[case["name"] for case in STATED])
def test_worst_point_is_reported(case, tmp_path, capsys):
    _, out, _ = run([write_case(case, tmp_path / "case.gds")], capsys)
    match = parsed(out)
    assert float(match["x"]) == pytest.approx(case["worst_x"], abs=0.002)
    if "worst_y" in case:
        assert float(match["y"]) == pytest.approx(case["worst_y"], abs=0.002)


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
    # both runs must measure a distance, and the same one at the same point in the farther (left) area
    first, second = (parsed(out) for out in outputs)
    assert first["largest"] is not None and first["verdict"] == "fail"
    x0, _, x1, _ = BY_NAME["farther_beyond_on_the_left"]["nplus"][0]
    assert x0 <= float(first["x"]) <= x1
    assert (first["largest"], first["x"], first["y"]) == (second["largest"], second["x"], second["y"])


def test_module_runs_from_the_command_line(tmp_path):
    gds = write_case(BY_NAME["edge_20_5"], tmp_path / "case.gds")
    result = subprocess.run([sys.executable, "-m", "ovate_cells.checks.lu_b", str(gds), "--layers", "ihp-sg13g2"],
                            cwd=ROOT, capture_output=True, text=True)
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


def test_gds_with_only_unread_layers(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top_metal_only")
    cell.shapes(layout.layer(*LAYERS["TopMetal1"])).insert(db.Box(0, 0, 10_000, 10_000))
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(0, 0, 2_000, 2_000))
    path = tmp_path / "top_metal_only.gds"
    layout.write(str(path))
    code, out, err = run([path], capsys)
    assert code == 2 and out == ""
    assert err.startswith("ERROR: lu_b: cell top_metal_only of ") and "no shape on any layer" in err


def test_top_cell_without_shapes(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    code, out, err = run([path], capsys)
    assert code == 2 and out == ""
    assert err.startswith("ERROR: lu_b: cell blank of ") and "no shape on any layer" in err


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
                                    {"rules": {"LU_b": 0}}, {"rules": {"LU_b": -20.0}},
                                    {"rules": {"LU_b": True}}, {"rules": {"LU_b": "20.0"}},
                                    {"rules": {"LU_b": float("inf")}},
                                    {"table_text": "{ not json"}, {"drop_layer": "psd_drw"},
                                    {"drop_layer": "cont_drw"}],
                         ids=["no_lu_b", "text_lu_b", "zero_lu_b", "negative_lu_b", "bool_lu_b", "quoted_lu_b",
                              "infinite_lu_b", "garbled_table",
                              "no_psd", "no_cont"])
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


# PLANTED FAULTS
def faulty_module(patch, tmp_path):
    """The measurement patched with a planted fault, from a copy in tmp_path, or unpatched without one."""
    target = patched_tree(tmp_path, patch, files=["ovate_cells/checks/lu_b.py"]) / "ovate_cells" / "checks" / "lu_b.py"
    spec = importlib.util.spec_from_file_location(f"lu_b_copy_{tmp_path.name}", target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


FAULT_CASES = [
    pytest.param("lu_b_keep_none.patch", "bar_middle_21_5", id="keep_none-bar_middle_21_5"),
    pytest.param("lu_b_keep_none.patch", "ring_off_centre_20_5", id="keep_none-ring_off_centre_20_5"),
    pytest.param("lu_b_pwell_block_dropped.patch", "pwell_block_over_far_area",
                 id="pwell_block_dropped-pwell_block_over_far_area"),
    pytest.param("lu_b_pwell_block_dropped.patch", "tie_under_pwell_block",
                 id="pwell_block_dropped-tie_under_pwell_block"),
    pytest.param("lu_b_border_dropped.patch", "digisub_cut_tie_20_49", id="border_dropped-digisub_cut_tie_20_49"),
    pytest.param("lu_b_border_dropped.patch", "digisub_outer_tie_20_5", id="border_dropped-digisub_outer_tie_20_5"),
    pytest.param("lu_b_nsd_block_dropped.patch", "nsd_block_over_far_area",
                 id="nsd_block_dropped-nsd_block_over_far_area"),
]


@pytest.mark.parametrize("patch, name", FAULT_CASES)
def test_planted_fault_turns_the_verdict(patch, name, tmp_path, capsys):
    module = faulty_module(patch, tmp_path)
    case = BY_NAME[name]
    code = module.main([str(write_case(case, tmp_path / "case.gds"))])
    out = capsys.readouterr().out
    assert code == (0 if case["fails"] else 1), out


@pytest.mark.parametrize("name", sorted({param.values[1] for param in FAULT_CASES}))
def test_unpatched_copy_keeps_the_verdict(name, tmp_path, capsys):
    module = faulty_module(None, tmp_path)
    case = BY_NAME[name]
    code = module.main([str(write_case(case, tmp_path / "case.gds"))])
    out = capsys.readouterr().out
    assert code == (1 if case["fails"] else 0), out

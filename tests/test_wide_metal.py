import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import FAULTS, ROOT, patched_tree
from ovate_cells.checks import wide_metal
from ovate_cells.checks.common import LAYER_MAP, rule_decks

CASES = tomllib.loads((ROOT / "tests" / "cases" / "measure" / "wide_metal.toml").read_text())["case"]
BY_NAME = {case["name"]: case for case in CASES}
KIT_DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
WINDOW = 2.0                # multiple of the limit out to which the smallest space is reported

# layer numbers and rules as the kit's layer map and rule table give them
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0), "IND": (27, 0)}
ACTIV = (1, 0)              # a layer the measurement does not read
RULES = {"Metal1 wide 0.3/1.0": ("Metal1", 0.3, 1.0, 0.22, "M1.e"),
         "Metal1 wide 10.0/10.0": ("Metal1", 10.0, 10.0, 0.6, "M1.f")}
for number in range(2, 6):
    RULES[f"Metal{number} wide 0.39/1.0"] = (f"Metal{number}", 0.39, 1.0, 0.24, f"M{number}.e")
    RULES[f"Metal{number} wide 10.0/10.0"] = (f"Metal{number}", 10.0, 10.0, 0.6, f"M{number}.f")
RULES["TopMetal2 wide 5.0/50.0"] = ("TopMetal2", 5.0, 50.0, 5.0, "TM2.bR")

LINE = re.compile(r"^(?P<rule>.+?) (?:smallest=(?P<space>\d+\.\d{3}) um at \((?P<x>-?\d+\.\d{3}), "
                  r"(?P<y>-?\d+\.\d{3})\) limit=(?P<limit>\d+\.\d{3}) um|none found) (?P<verdict>pass|fail)$")


def nm(value):
    return round(value * 1000)


# DRAWING
def draw_case(cell, case, dy=0):
    import klayout.db as db

    layout = cell.layout()
    for name, boxes in case.items():
        if name not in LAYERS:
            continue
        index = layout.layer(*LAYERS[name])
        for x0, y0, x1, y1 in boxes:
            cell.shapes(index).insert(db.Box(nm(x0), nm(y0) + dy, nm(x1), nm(y1) + dy))


def write_case(case, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    draw_case(layout.create_cell(case["name"]), case)
    layout.write(str(path))
    return path


def run(argv, capsys):
    code = wide_metal.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parsed(out):
    lines = {}
    for text in out.splitlines():
        match = LINE.match(text)
        assert match, f"unexpected output line {text!r}"
        lines[match["rule"]] = match
    assert len(out.splitlines()) == len(RULES) and sorted(lines) == sorted(RULES), out
    return lines


# EXPECTED SPACES
def expected(case):
    """Smallest space per rule between separate rectangles, as {rule: (space, x, y) in nm or None}."""
    found = {}
    for rule, (layer, width, run_um, space, _) in RULES.items():
        boxes = [tuple(nm(value) for value in box) for box in case.get(layer, [])]
        window = nm(WINDOW * space)
        best = None
        for wide in boxes:
            if min(wide[2] - wide[0], wide[3] - wide[1]) <= nm(width):
                continue
            for other in boxes:
                if other is wide:
                    continue
                for along in (0, 1):
                    across = 1 - along
                    overlap = min(wide[along + 2], other[along + 2]) - max(wide[along], other[along])
                    if overlap <= nm(run_um):
                        continue
                    if other[across] >= wide[across + 2]:
                        gap, middle = other[across] - wide[across + 2], (other[across] + wide[across + 2]) / 2
                    else:
                        gap, middle = wide[across] - other[across + 2], (wide[across] + other[across + 2]) / 2
                    if not 0 < gap < window:
                        continue
                    centre = (max(wide[along], other[along]) + min(wide[along + 2], other[along + 2])) / 2
                    point = (centre, middle) if along == 0 else (middle, centre)
                    if best is None or (gap, *point) < best:
                        best = (gap, *point)
        found[rule] = best
    return found


def test_cases_are_consistent():
    names = [case["name"] for case in CASES]
    assert len(names) == len(set(names))
    for case in CASES:
        assert case["rule"] in RULES, case["name"]
        if "smallest" in case:
            continue
        gap = expected(case)[case["rule"]]
        limit = nm(RULES[case["rule"]][3])
        assert (gap is not None and gap[0] < limit) == case["fails"], case["name"]


# PLANTED CASES
@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_planted_case(case, tmp_path, capsys):
    gds = write_case(case, tmp_path / f"{case['name']}.gds")
    code, out, err = run([gds], capsys)
    lines = parsed(out)

    own = lines[case["rule"]]
    assert own["verdict"] == ("fail" if case["fails"] else "pass"), out
    assert code == (1 if case["fails"] else 0), err
    if case["fails"]:
        assert "rules are broken" in err

    if "smallest" in case:
        if case["smallest"] == "none":
            assert own["space"] is None, out
        else:
            assert own["space"] == f"{case['smallest']:.3f}", out
        return

    # every rule's distance and place against the ones worked out from the boxes
    for rule, gap in expected(case).items():
        line = lines[rule]
        limit = RULES[rule][3]
        if gap is None:
            assert line["space"] is None, f"{rule}: {line.group(0)}"
            continue
        assert line["space"] == f"{gap[0] / 1000:.3f}", f"{rule}: {line.group(0)}"
        assert abs(float(line["x"]) - gap[1] / 1000) < 0.0011 and abs(float(line["y"]) - gap[2] / 1000) < 0.0011, \
            f"{rule}: {line.group(0)}, expected at ({gap[1] / 1000}, {gap[2] / 1000})"
        assert line["limit"] == f"{limit:.3f}"
        assert line["verdict"] == ("pass" if gap[0] >= nm(limit) else "fail"), f"{rule}: {line.group(0)}"


def test_hierarchy_is_flattened(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top, line = layout.create_cell("top"), layout.create_cell("line")
    metal2 = layout.layer(*LAYERS["Metal2"])
    line.shapes(metal2).insert(db.Box(0, 0, 5000, 400))
    # the line turned upright, from x = 0.6 to 1 um, and a neighbour 0.23 um to its left
    top.insert(db.CellInstArray(line.cell_index(), db.Trans(db.Trans.R90, db.Vector(1000, 0))))
    top.shapes(metal2).insert(db.Box(170, 1000, 370, 2500))
    layout.write(str(tmp_path / "hierarchy.gds"))

    code, out, _ = run([tmp_path / "hierarchy.gds"], capsys)
    line_result = parsed(out)["Metal2 wide 0.39/1.0"]
    assert code == 1
    assert (line_result["space"], line_result["x"], line_result["y"]) == ("0.230", "0.485", "1.750")


def test_drawing_order_does_not_matter(tmp_path, capsys):
    case = BY_NAME["metal2_equal_gaps"]
    outputs = []
    for order in (1, -1):
        drawn = {name: value[::order] if name in LAYERS else value for name, value in case.items()}
        code, out, _ = run([write_case(drawn, tmp_path / f"order{order}.gds")], capsys)
        assert code == 1
        outputs.append({rule: match.group(0) for rule, match in parsed(out).items()})
    assert any(" smallest=" in line for line in outputs[0].values())
    assert outputs[0] == outputs[1]


def test_narrow_metal_finds_nothing(tmp_path, capsys):
    narrow = {"name": "narrow", **{layer: [[0.0, 0.0, 20.0, 0.2], [0.0, 0.4, 20.0, 0.6]]
                                   for layer in ("Metal1", "Metal3", "TopMetal2")}}
    code, out, err = run([write_case(narrow, tmp_path / "narrow.gds")], capsys)
    assert code == 0 and err == ""
    assert all(line.group(0) == f"{rule} none found pass" for rule, line in parsed(out).items())


@pytest.mark.parametrize("case", [
    pytest.param({"name": "empty"}, id="no_shapes"),
    pytest.param({"name": "activ_only", "Activ": [[0.0, 0.0, 20.0, 20.0]]}, id="unread_layer_only"),
    pytest.param({"name": "marker_only", "IND": [[0.0, 0.0, 60.0, 60.0]]}, id="marker_only"),
])
def test_cell_without_metal_cannot_run(case, tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["name"])
    draw_case(cell, case)
    for x0, y0, x1, y1 in case.get("Activ", []):
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    layout.write(str(tmp_path / "case.gds"))

    code, out, err = run([tmp_path / "case.gds"], capsys)
    assert code == 2 and out == ""
    assert err == (f"ERROR: wide metal: cell {case['name']} has no shape on Metal1, Metal2, Metal3, Metal4, "
                   f"Metal5 or TopMetal2, so there is nothing to measure\n")


def test_module_runs_from_the_command_line(tmp_path):
    failing = write_case(CASES[0], tmp_path / "failing.gds")
    passing = write_case(CASES[1], tmp_path / "passing.gds")
    command = [sys.executable, "-m", "ovate_cells.checks.wide_metal"]
    broken = subprocess.run(command + [str(failing)], cwd=ROOT, capture_output=True, text=True)
    clean = subprocess.run(command + [str(passing), "--layers", "ihp-sg13g2"], cwd=ROOT, capture_output=True,
                           text=True)
    assert broken.returncode == 1 and "ERROR: wide metal:" in broken.stderr
    assert "Metal2 wide 0.39/1.0 smallest=0.230 um at (0.550, 0.515) limit=0.240 um fail" in broken.stdout
    assert clean.returncode == 0 and clean.stderr == ""
    assert "Metal2 wide 0.39/1.0 smallest=0.240 um at (0.550, 0.520) limit=0.240 um pass" in clean.stdout


# KIT TABLES
def test_layers_and_rules_come_from_the_kit():
    layers = wide_metal.kit_layers()
    assert layers == {"metal1_drw": (8, 0), "metal2_drw": (10, 0), "metal3_drw": (30, 0), "metal4_drw": (50, 0),
                      "metal5_drw": (67, 0), "topmetal2_drw": (134, 0), "ind_drw": (27, 0)}
    rules = {rule.name: (rule.layer, rule.width, rule.run, rule.space) for rule in wide_metal.kit_rules()}
    assert rules == {name: values[:4] for name, values in RULES.items()}


# INPUTS THAT CANNOT BE MEASURED
def fake_kit(tmp_path, edit_rules=None, edit_layers=None):
    source = rule_decks("ihp-sg13g2")
    decks = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    decks.mkdir(parents=True)
    table = json.loads((source / wide_metal.RULE_TABLE).read_text())
    if edit_rules:
        edit_rules(table["drc_rules"])
    (decks / wide_metal.RULE_TABLE).write_text(json.dumps(table))
    text = (source / LAYER_MAP).read_text()
    (decks / LAYER_MAP).write_text(edit_layers(text) if edit_layers else text)
    return tmp_path / "pdk"


@pytest.mark.parametrize("edit_rules, edit_layers, messages", [
    pytest.param(lambda rules: rules.pop("Mn_e_cr"), None, ["has no Mn_e_cr"], id="missing_run"),
    pytest.param(lambda rules: rules.pop("TM2_bR"), None, ["has no TM2_bR"], id="missing_space"),
    pytest.param(lambda rules: rules.update(M1_e_w=True), None, ["M1_e_w = true in ", "is not a number"],
                 id="boolean"),
    pytest.param(lambda rules: rules.update(Mn_e="0.24"), None, ['Mn_e = "0.24" in ', "is not a number"],
                 id="numeric_string"),
    pytest.param(lambda rules: rules.update(M1_e_w="wide"), None, ['M1_e_w = "wide" in ', "is not a number"],
                 id="text"),
    pytest.param(lambda rules: rules.update(TM2_bR_cr=None), None, ["TM2_bR_cr = null in ", "is not a number"],
                 id="null"),
    pytest.param(lambda rules: rules.update(M1_e_cr=[1.0]), None, ["M1_e_cr = [1.0] in ", "is not a number"],
                 id="list"),
    pytest.param(lambda rules: rules.update(Mn_f=0), None, ["Mn_f = 0 in ", "is not a positive length"],
                 id="zero"),
    pytest.param(lambda rules: rules.update(M1_f=-0.6), None, ["M1_f = -0.6 in ", "is not a positive length"],
                 id="negative"),
    pytest.param(lambda rules: rules.update(Mn_f_w=float("inf")), None,
                 ["Mn_f_w = Infinity in ", "is not a finite number"], id="infinite"),
    pytest.param(None, lambda text: text.replace("topmetal2_drw = get_polygons(134, 0)", ""),
                 ["defines no topmetal2_drw"], id="missing_topmetal2"),
    pytest.param(None, lambda text: text.replace("ind_drw = get_polygons(27, 0)", ""), ["defines no ind_drw"],
                 id="missing_marker"),
])
def test_broken_kit_tables_cannot_run(edit_rules, edit_layers, messages, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, edit_rules, edit_layers)))
    code, out, err = run([write_case(CASES[0], tmp_path / "case.gds")], capsys)
    assert code == 2 and out == ""
    assert err.startswith("ERROR: wide metal: ") and err.count("\n") == 1, err
    assert all(message in err for message in messages), err


def test_rule_table_that_is_no_table_cannot_run(tmp_path, capsys, monkeypatch):
    kit = fake_kit(tmp_path)
    next(kit.rglob(wide_metal.RULE_TABLE)).write_text(json.dumps({"drc_rules": "M1_e_w M1_e_cr M1_e"}))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    code, out, err = run([write_case(CASES[0], tmp_path / "case.gds")], capsys)
    assert code == 2 and out == "" and "is not a table" in err


def test_untouched_fake_kit_runs(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    code, _, _ = run([write_case(CASES[1], tmp_path / "case.gds")], capsys)
    assert code == 0


def test_unknown_layer_map_cannot_run(tmp_path, capsys):
    code, out, err = run([write_case(CASES[0], tmp_path / "case.gds"), "--layers", "nokit"], capsys)
    assert code == 2 and out == ""
    assert "nokit" in err


def test_missing_pdk_root_cannot_run(tmp_path, capsys, monkeypatch):
    gds = write_case(CASES[0], tmp_path / "case.gds")
    monkeypatch.delenv("PDK_ROOT")
    code, _, err = run([gds], capsys)
    assert code == 2 and "PDK_ROOT" in err


def test_missing_gds_cannot_run(tmp_path, capsys):
    code, out, err = run([tmp_path / "absent.gds"], capsys)
    assert code == 2 and out == "" and "is missing" in err


@pytest.mark.parametrize("content", [b"", b"this is no GDS file\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01"])
def test_garbled_gds_cannot_run(content, tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(content)
    code, out, err = run([tmp_path / "garbled.gds"], capsys)
    assert code == 2 and out == ""
    assert "ERROR: wide metal:" in err


def test_several_top_cells_need_a_name(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    draw_case(layout.create_cell("broken"), CASES[0])
    draw_case(layout.create_cell("clean"), CASES[1])
    layout.write(str(tmp_path / "two.gds"))

    code, _, err = run([tmp_path / "two.gds"], capsys)
    assert code == 2 and "2 top cells" in err
    assert run([tmp_path / "two.gds", "--cell", "clean"], capsys)[0] == 0
    assert run([tmp_path / "two.gds", "--cell", "broken"], capsys)[0] == 1
    code, _, err = run([tmp_path / "two.gds", "--cell", "other"], capsys)
    assert code == 2 and "no cell other" in err


def test_diagonal_metal_cannot_run(tmp_path, capsys):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("diagonal")
    points = [db.Point(0, 0), db.Point(5000, 0), db.Point(5000, 400), db.Point(600, 400), db.Point(0, 1000)]
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Polygon(points))
    layout.write(str(tmp_path / "diagonal.gds"))
    code, _, err = run([tmp_path / "diagonal.gds"], capsys)
    assert code == 2 and "Manhattan" in err


# THE KIT'S OWN DECK
def test_kit_deck_flags_no_case_that_passes(tmp_path):
    """Every planted case in one cell, run through the kit's DRC deck for the metal tables. Whatever the kit
    flags must fail here too, and the case's own rule must agree but where the file says the kit misses it."""
    import klayout.db as db
    import klayout.rdb as rdb

    if shutil.which("klayout") is None:
        pytest.fail("the klayout binary is not on PATH")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")
    areas, offset = [], 0
    for case in CASES:
        boxes = [box for name, value in case.items() if name in LAYERS for box in value]
        low, high = min(box[1] for box in boxes), max(box[3] for box in boxes)
        dy = offset - nm(low)
        draw_case(cell, case, dy)
        areas.append((case, nm(low) + dy, nm(high) + dy))
        offset = nm(high) + dy + 30000
    gds = tmp_path / "planted.gds"
    layout.write(str(gds))

    report = tmp_path / "planted.lyrdb"
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", KIT_DECK)
    switches = {"input": gds, "report": report, "log": tmp_path / "kit.log", "tables": "metal1 metaln topmetal2",
                "run_mode": "flat", "no_feol": "true", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
                "no_pin": "true", "no_forbidden": "true"}
    command = ["klayout", "-b", "-r", deck] + [item for key, value in switches.items()
                                                for item in ("-rd", f"{key}={value}")]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    database = rdb.ReportDatabase("kit")
    database.load(str(report))
    flagged = set()
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            shape = value.edge_pair() if value.is_edge_pair() else value.box()
            middle = nm(shape.bbox().center().y)
            flagged |= {(case["name"], category) for case, low, high in areas if low - 20000 <= middle <= high + 20000}

    for case, _, _ in areas:
        lines = own_lines(case)
        for rule, values in RULES.items():
            kit_flags = (case["name"], values[4]) in flagged
            assert lines[rule]["verdict"] == "fail" or not kit_flags, \
                f"{case['name']}: the kit flags {values[4]}, which passes here"
            if rule == case["rule"]:
                assert kit_flags == (case["fails"] and not case.get("kit_misses", False)), case["name"]


def own_lines(case):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    draw_case(layout.create_cell(case["name"]), case)
    results = wide_metal.measure(layout, layout.top_cell(), wide_metal.kit_rules(), wide_metal.kit_layers())
    return parsed("\n".join(result.line() for result in results))


# PLANTED FAULTS
def run_copy(tree, gds):
    """The measurement of the copy in tree on gds, with the path of the module that ran on its first line."""
    script = ("import sys\n"
              "from ovate_cells.checks import wide_metal\n"
              "print(wide_metal.__file__)\n"
              "sys.exit(wide_metal.main(sys.argv[1:]))\n")
    # PYTHONPATH comes ahead of the editable install, so the copy is the one imported.
    return subprocess.run([sys.executable, "-c", script, str(gds)], cwd=tree,
                          env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True)


@pytest.mark.parametrize("patch, case, caught, missed", [
    pytest.param("wide_metal_ind_neighbours.patch", "topmetal2_beside_marked_neighbour",
                 "TopMetal2 wide 5.0/50.0 smallest=4.900 um at (25.500, 7.550) limit=5.000 um fail",
                 "TopMetal2 wide 5.0/50.0 none found pass", id="ind_neighbours"),
])
def test_planted_fault_changes_the_case(patch, case, caught, missed, tmp_path):
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower()
    gds = write_case(BY_NAME[case], tmp_path / "case.gds")
    for tree, code, line in ((patched_tree(tmp_path / "clean"), 1, caught),
                             (patched_tree(tmp_path / "faulty", patch), 0, missed)):
        result = run_copy(tree, gds)
        lines = result.stdout.splitlines()
        assert lines and lines[0] == str(tree / "ovate_cells" / "checks" / "wide_metal.py"), result.stdout
        assert result.returncode == code, result.stdout + result.stderr
        assert line in lines[1:], result.stdout

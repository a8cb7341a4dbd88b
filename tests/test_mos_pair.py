import json
import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, hdl21_netlists
from ovate_cells.benches import schematic_deck
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.mos_pair import bench
from ovate_cells.cells.mos_pair.monte_carlo import main, offset_monte_carlo, pelgrom_sigma_mv, read_offsets
from ovate_cells.cells.mos_pair.params import PORTS, resolve
from ovate_cells.kit import L_MAX_UM, L_MIN_UM
from ovate_cells.sizing import SizingError
from ovate_cells.sizing.mismatch import mos_mismatch
from ovate_cells.sizing.ngspice import SimulationError, run_deck

CASES = ROOT / "tests" / "cases" / "primitives" / "mos_pair.toml"
RESOLVED = load_cases(CASES)
REQUESTED = {case["name"]: case for case in tomllib.loads(CASES.read_text())["mos_pair"]}
PAIR = {"name": "pair", "model": "sg13_lv_nmos", "id_ua": 20, "l_um": 1.0, "ic": 2.0, "units": 2}
FIGURE = re.compile(r"^offset_mv = (\S+)$", re.M)
NAN = "1e308*10 - 1e308*10"


# CASES
def test_cases_cover_both_models():
    assert {params["model"] for params in RESOLVED} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    vtoi = next(params for params in RESOLVED if params["cell"] == "mos_pair_vtoi")
    assert (vtoi["section"], vtoi["temp_c"], vtoi["id_a"], vtoi["l_um"]) == ("mos_ss", -40.0, 10e-6, 2.0)


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_width_from_sizing(params):
    # W = ID L / (I0 IC) for one side, at the requested IC and within the 10 nm finger grid
    case = REQUESTED[params["cell"]]
    assert params["ic"] == pytest.approx(case["ic"], rel=0.01)
    assert params["id_a"] == pytest.approx(case["id_ua"] * 1e-6, rel=1e-12)
    expected = params["id_a"] * params["l_um"] / (params["i0_a"] * case["ic"])
    assert params["w_side_um"] == pytest.approx(expected, rel=0.01)
    assert params["w_side_um"] == pytest.approx(params["units"] * params["w_unit_um"], abs=1e-6)
    assert params["w_unit_um"] == pytest.approx(params["ng_unit"] * params["w_finger_um"], abs=1e-6)


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_row_shares_one_centroid(params):
    row = params["row"]
    first = [k for k, device in enumerate(row) if device == "D1"]
    second = [k for k, device in enumerate(row) if device == "D2"]
    assert len(first) == len(second) == params["units"]
    assert sum(first) == sum(second)
    assert row.count("DUMMY") == 2 * params["dummies_per_end"]
    assert row[0] == row[-1] == "DUMMY"


def test_resolved_is_json():
    params = resolve(PAIR)
    assert json.loads(json.dumps(params)) == params
    assert params["ports"] == PORTS == ["D1", "D2", "G1", "G2", "S", "B"]


# CASES THE KIT CANNOT DRAW
@pytest.mark.parametrize("units", [0, 1, 3, 2.0, True, "2"])
def test_units_not_even(units):
    with pytest.raises(CaseError, match="units"):
        resolve(dict(PAIR, units=units))


def test_units_at_least():
    assert resolve(dict(PAIR, units=2))["units"] == 2


@pytest.mark.parametrize("l_um", [round(L_MIN_UM - 0.01, 2), round(L_MAX_UM + 0.01, 2), 1.005])
def test_length_outside_pcell(l_um):
    with pytest.raises(CaseError, match="l_um"):
        resolve(dict(PAIR, l_um=l_um))


@pytest.mark.parametrize("l_um", [L_MIN_UM, L_MAX_UM])
def test_length_at_pcell_ends(l_um):
    assert resolve(dict(PAIR, l_um=l_um, ic=1.0))["l_um"] == l_um


NARROW = dict(PAIR, l_um=0.13, ic=10.0)


def test_finger_too_narrow():
    with pytest.raises(CaseError, match=r"finger width = 0\.29 um .*cannot draw"):
        resolve(dict(NARROW, id_ua=19.5))
    assert resolve(dict(NARROW, id_ua=20))["w_finger_um"] == pytest.approx(0.3)


def test_max_finger_below_pcell():
    with pytest.raises(CaseError, match="max_finger_um"):
        resolve(dict(NARROW, id_ua=20, max_finger_um=0.29))
    assert resolve(dict(NARROW, id_ua=20, max_finger_um=0.3))["w_finger_um"] == pytest.approx(0.3)


def test_max_finger_splits_the_unit():
    assert resolve(dict(PAIR, max_finger_um=2.0))["w_finger_um"] <= 2.0
    assert resolve(dict(PAIR, max_finger_um=2.0))["ng_unit"] > resolve(PAIR)["ng_unit"]


@pytest.mark.parametrize("model", ["nokit_nmos", "sg13_hv_nmos", "", None])
def test_unknown_model(model):
    with pytest.raises(CaseError, match="model"):
        resolve(dict(PAIR, model=model))


def test_unknown_key():
    with pytest.raises(CaseError, match="unknown keys w_um"):
        resolve(dict(PAIR, w_um=4.0))


@pytest.mark.parametrize("key", sorted(PAIR.keys() - {"name"}))
def test_missing_key(key):
    case = dict(PAIR)
    del case[key]
    with pytest.raises(CaseError, match=f"lacks {key}"):
        resolve(case)


@pytest.mark.parametrize("key, value", [("id_ua", 0), ("id_ua", -5), ("ic", 0), ("l_um", "1"), ("id_ua", True),
                                        ("dummies_per_end", 0), ("section", "mos_typ"), ("temp_c", "cold")])
def test_bad_values(key, value):
    with pytest.raises(CaseError, match=key):
        resolve(dict(PAIR, **{key: value}))


@pytest.mark.parametrize("temp_c", [-41, 86])
def test_temperature_outside_extraction(temp_c):
    with pytest.raises(CaseError, match="temp_c: temperature"):
        resolve(dict(PAIR, temp_c=temp_c))


@pytest.mark.parametrize("temp_c", [-40, 85])
def test_temperature_at_extraction_ends(temp_c):
    assert resolve(dict(PAIR, temp_c=temp_c))["temp_c"] == temp_c


@pytest.mark.parametrize("text, match", [
    ("[[mos_pair]\nname = \n", "not valid TOML"),
    ("[mos_pair]\nname = 'pair'\n", "array of tables"),
    ("[[mos_pair]]\nname = 'pair'\nmodel = 'sg13_lv_nmos'\nid_ua = 20\nl_um = 1.0\nic = 2.0\nunits = 'two'\n",
     "units"),
    ("[[mos_pairs]]\nname = 'pair'\n", "unknown primitives"),
])
def test_garbled_case_file(tmp_path, text, match):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=match):
        load_cases(path)


# SCHEMATICS
@pytest.fixture(scope="module")
def netlist_root(tmp_path_factory):
    return tmp_path_factory.mktemp("mos_pair_netlists")


@pytest.fixture(scope="module")
def netlists(netlist_root):
    return hdl21_netlists(RESOLVED, netlist_root)


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_schematic_devices(netlists, params):
    text = netlists[params["cell"]]
    assert re.search(rf"^\.SUBCKT {params['cell']}\s+\+ {' '.join(params['ports'])}\s*$", text, re.M)
    devices = re.findall(r"^x(M\w+)\s+\+ (\w+) (\w+) (\w+) (\w+)\s+\+ (\w+)\s+\+ (.*)$", text, re.M)
    assert len(devices) == 2 * params["units"] + 2 * params["dummies_per_end"]
    for name, drain, gate, source, bulk, model, values in devices:
        assert model == params["model"]
        assert f"w='{params['w_unit_um']:g}u'" in values and f"ng='{params['ng_unit']}'" in values
        if name.startswith("MDUMMY_"):
            assert (drain, gate, source, bulk) == ("B", "B", "B", "B")
        else:
            side = re.fullmatch(r"MD([12])_\d+", name).group(1)
            assert (drain, gate, source, bulk) == (f"D{side}", f"G{side}", "S", "B")
    assert sorted(name for name, *_ in devices if name.startswith("MD1_")) == \
        sorted(f"MD1_{k}" for k in range(1, params["units"] + 1))


# RENDERED BENCH
def test_bench_deck_header():
    deck = bench.deck(RESOLVED)
    lines = deck.splitlines()
    assert lines[0] == "MOS pair input offset bench"
    assert lines[1] == "* generated by python -m ovate_cells.benches from tests/cases/primitives"
    assert "set num_threads=1" in lines
    assert not re.search(r"^\s*\.(lib|include|inc|subckt|model)\b", deck, re.I | re.M)
    assert not re.search(r"\bm\s*=", deck, re.I)
    for params in RESOLVED:
        assert len(re.findall(rf"^X\d+ .* {params['cell']}$", deck, re.M)) == 1


def test_bench_needs_a_pair():
    with pytest.raises(ValueError, match="no MOS pair"):
        bench.deck([{"cell": "tail_mirror_s", "kind": "tail_mirror", "ports": ["IREF", "OUT1", "VSS"]}])


def test_bench_skips_other_kinds():
    mirror = {"cell": "tail_mirror_s", "kind": "tail_mirror", "ports": ["IREF", "OUT1", "VSS"]}
    assert bench.deck([mirror, resolve(PAIR)]) == bench.deck([resolve(PAIR)])


# STUB PAIRS WITH A KNOWN OFFSET
def stub(cell, offset_mv, model="sg13_lv_nmos"):
    device = f"{model} w=4u l=1u ng=1"
    return "\n".join([
        f".subckt {cell} D1 D2 G1 G2 S B",
        f"VOS G1 gate1 {offset_mv * 1e-3:.9g}",
        f"XM1 D1 gate1 S B {device}",
        f"XM2 D2 G2 S B {device}",
        f".ends {cell}"])


def stub_params(cell, model="sg13_lv_nmos"):
    return {"cell": cell, "kind": "mos_pair", "model": model, "ports": PORTS, "id_a": 10e-6}


def stub_deck(offsets_mv, model="sg13_lv_nmos"):
    cells = [f"stub_{k}" for k in range(1, len(offsets_mv) + 1)]
    resolved = [stub_params(cell, model) for cell in cells]
    stubs = [stub(cell, offset, model) for cell, offset in zip(cells, offsets_mv)]
    return schematic_deck(bench.deck(resolved), stubs)


def figures(run_dir):
    return [float(value) for value in FIGURE.findall((run_dir / "ngspice.log").read_text())]


def cell_offsets(run_dir):
    return {cell: float(value) for cell, value in
            re.findall(r"^(stub_\d+)_offset_mv\s*=\s*(\S+)$", (run_dir / "ngspice.log").read_text(), re.M)}


@pytest.mark.parametrize("offsets_mv", [(2.7, -4.35), (-4.35, 2.7), (4.35, -2.7), (-2.7, 4.35)])
def test_worst_pair_in_both_orders(run_dir, offsets_mv):
    run_deck(stub_deck(offsets_mv), run_dir)
    assert figures(run_dir) == [pytest.approx(4.35, rel=1e-3)]
    assert cell_offsets(run_dir) == {"stub_1": pytest.approx(offsets_mv[0], rel=1e-3),
                                     "stub_2": pytest.approx(offsets_mv[1], rel=1e-3)}


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_offset_sign_for_both_models(run_dir, model):
    run_deck(stub_deck((1.23, 0.0, -0.61), model), run_dir)
    assert cell_offsets(run_dir) == {"stub_1": pytest.approx(1.23, rel=1e-3),
                                     "stub_2": pytest.approx(0, abs=1e-4),
                                     "stub_3": pytest.approx(-0.61, rel=1e-3)}
    assert figures(run_dir) == [pytest.approx(1.23, rel=1e-3)]


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_inside_sweep(run_dir, sign):
    inside_mv = 0.975 * bench.SWEEP_RANGE_MV
    run_deck(stub_deck((sign * inside_mv,)), run_dir)
    assert figures(run_dir) == [pytest.approx(inside_mv, rel=1e-3)]


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_outside_sweep(run_dir, sign):
    with pytest.raises(SimulationError):
        run_deck(stub_deck((1.0, sign * 1.025 * bench.SWEEP_RANGE_MV)), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(r"^ERROR: stub_2 offset is not a number or lies outside the sweep$", log, re.M)
    assert figures(run_dir) == []


# ngspice rejects a NaN source value, so the reading and the measured voltage are replaced instead
@pytest.mark.parametrize("reading, replacement", [
    ("let imbalance = i(VD1_2) - i(VD2_2)", f"let imbalance = {NAN} + i(VD1_2)"),
    ("meas dc stub_2_offset_mv when imbalance=0",
     f"meas dc stub_2_offset_mv when imbalance=0\nlet stub_2_offset_mv = {NAN}"),
])
def test_nan_stops_the_run(run_dir, reading, replacement):
    deck = stub_deck((1.0, 2.0))
    assert deck.count(reading) == 1
    with pytest.raises(SimulationError):
        run_deck(deck.replace(reading, replacement), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(r"^ERROR: stub_2 offset is not a number", log, re.M)
    assert figures(run_dir) == []


def test_missing_cell(run_dir):
    deck = schematic_deck(bench.deck([stub_params("stub_1")]), [])
    with pytest.raises(SimulationError):
        run_deck(deck, run_dir)


# THE CELLS
def test_cells_balance_without_mismatch(netlists, run_dir):
    run_deck(schematic_deck(bench.deck(RESOLVED), list(netlists.values())), run_dir)
    assert figures(run_dir) == [pytest.approx(0, abs=1e-4)]


def test_cells_at_cold_slow_corner(netlists, run_dir):
    deck = schematic_deck(bench.deck(RESOLVED), list(netlists.values()), vdd=1.08, temp=-40,
                          sections={"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs"})
    run_deck(deck, run_dir)
    assert figures(run_dir) == [pytest.approx(0, abs=1e-4)]


# PELGROM FIGURE
@pytest.mark.parametrize("cell", ["mos_pair_vtoi", "mos_pair_n40"])
def test_pelgrom_against_hand_calculation(cell):
    # strong and moderate inversion, where the threshold term carries all but 2 % of the pair's sigma
    params = next(params for params in RESOLVED if params["cell"] == cell)
    avt_mv_um = mos_mismatch(params["model"]).avt_v_um * 1e3
    threshold_only = math.sqrt(2) * avt_mv_um / math.sqrt(params["w_side_um"] * params["l_um"])
    assert threshold_only <= pelgrom_sigma_mv(params) <= 1.02 * threshold_only


# MONTE CARLO
@pytest.fixture(scope="module")
def monte_carlo(netlists, tmp_path_factory):
    return offset_monte_carlo(RESOLVED, list(netlists.values()), tmp_path_factory.mktemp("mos_pair_mc"))


def test_monte_carlo_samples(monte_carlo):
    assert list(monte_carlo) == [params["cell"] for params in RESOLVED]
    for result in monte_carlo.values():
        assert len(result["offsets_mv"]) == 40
        assert len(set(result["offsets_mv"].tolist())) == 40


# One pair's 40 samples know its sigma to about 11 %. Each pair is held within sqrt(2), the midpoint to a
# factor of 2, and the pairs pooled (about 6.5 %) within 2 ** 0.25, the midpoint to a factor of sqrt(2).
PAIR_BAND = 2 ** 0.5
POOLED_BAND = 2 ** 0.25


@pytest.mark.parametrize("cell", [params["cell"] for params in RESOLVED])
def test_monte_carlo_against_pelgrom(monte_carlo, cell):
    ratio = monte_carlo[cell]["offset_sigma_mv"] / monte_carlo[cell]["pelgrom_sigma_mv"]
    assert 1 / PAIR_BAND < ratio < PAIR_BAND


def test_monte_carlo_pooled_against_pelgrom(monte_carlo):
    ratios = [result["offset_sigma_mv"] / result["pelgrom_sigma_mv"] for result in monte_carlo.values()]
    pooled = math.sqrt(sum(ratio ** 2 for ratio in ratios) / len(ratios))
    assert 1 / POOLED_BAND < pooled < POOLED_BAND


def test_monte_carlo_command_repeats_the_figures(monte_carlo, netlists, netlist_root, run_dir, capsys):
    assert main([str(CASES), "--netlists", str(netlist_root / "netlist"), "--run-dir", str(run_dir)]) == 0
    printed = capsys.readouterr().out
    sigmas = [float(value) for value in re.findall(r"^offset_sigma_mv = (\S+)$", printed, re.M)]
    pelgroms = [float(value) for value in re.findall(r"^pelgrom_sigma_mv = (\S+)$", printed, re.M)]
    assert sigmas == [pytest.approx(result["offset_sigma_mv"], abs=1e-4) for result in monte_carlo.values()]
    assert pelgroms == [pytest.approx(result["pelgrom_sigma_mv"], abs=1e-4) for result in monte_carlo.values()]


def test_monte_carlo_command_without_netlists(tmp_path, capsys):
    assert main([str(CASES), "--netlists", str(tmp_path), "--run-dir", str(tmp_path / "run")]) == 1
    assert "ERROR: no schematic" in capsys.readouterr().err


def test_monte_carlo_needs_two_samples(run_dir):
    with pytest.raises(SizingError, match="no sigma"):
        offset_monte_carlo(RESOLVED, [], run_dir, samples=1)


def write_offsets(path, columns):
    rows = zip(*columns)
    path.write_text("".join("".join(f" {k} {value}" for value in row) + "\n" for k, row in enumerate(rows)))


def test_offsets_file_too_short(tmp_path):
    write_offsets(tmp_path / "offsets.txt", [[0.1, -0.2], [0.3, 0.4]])
    with pytest.raises(SimulationError, match="holds 2 samples, not 3"):
        read_offsets(tmp_path / "offsets.txt", RESOLVED[:2], 3)


def test_offsets_repeat(tmp_path):
    write_offsets(tmp_path / "offsets.txt", [[0.1, -0.2, 0.5], [0.3, 0.3, 0.3]])
    with pytest.raises(SimulationError, match=f"{RESOLVED[1]['cell']} repeat"):
        read_offsets(tmp_path / "offsets.txt", RESOLVED[:2], 3)


def test_offsets_not_a_number(tmp_path):
    write_offsets(tmp_path / "offsets.txt", [[0.1, float("nan"), 0.5], [0.3, 0.2, 0.1]])
    with pytest.raises(SimulationError, match=f"{RESOLVED[0]['cell']} is not a number"):
        read_offsets(tmp_path / "offsets.txt", RESOLVED[:2], 3)


def test_offsets_file_missing(tmp_path):
    with pytest.raises(SimulationError, match="no offsets.txt"):
        read_offsets(tmp_path / "offsets.txt", RESOLVED[:2], 3)


def test_offsets_read_back(tmp_path):
    write_offsets(tmp_path / "offsets.txt", [[0.1, -0.2, 0.5], [0.3, 0.2, 0.1]])
    offsets = read_offsets(tmp_path / "offsets.txt", RESOLVED[:2], 3)
    assert np.allclose(offsets[RESOLVED[1]["cell"]], [0.3, 0.2, 0.1])

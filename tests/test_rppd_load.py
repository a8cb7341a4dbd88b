import re

import numpy as np
import pytest

from conftest import ROOT, hdl21_netlists
from ovate_cells.benches import schematic_deck
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.rppd_load.bench import LOAD_DROP_V
from ovate_cells.cells.rppd_load.bench import deck as rppd_bench
from ovate_cells.cells.rppd_load.params import resolve
from ovate_cells.sizing.ngspice import SimulationError, run_deck
from ovate_cells.sizing.passives import rppd_figures, rppd_resistance

CASES = ROOT / "tests" / "cases" / "primitives" / "rppd_load.toml"
RESOLVED = load_cases(CASES)
UNIT = {"name": "rppd_test", "unit_w_um": 1.0, "unit_l_um": 3.0, "series": 2, "parallel": 1}
FIGURE = re.compile(r"^(\w+)_(out\d)_ohm = (\S+)$", re.M)
TOLERANCE = 0.005           # the end term is 6 % of the wide load and 15 % of the ring load
NAN = "1e308*10 - 1e308*10"
HBT = [{"cell": "hbt_pair_nx1", "kind": "hbt_pair", "ports": ["C1", "C2", "B1", "B2", "E", "VSS"]}]


def hand_ohm(params, section="res_typ"):
    unit = rppd_resistance(params["unit_w_um"], params["unit_l_um"], section)
    return unit * params["series"] / params["parallel"]


def by_name(name):
    return next(params for params in RESOLVED if params["cell"] == name)


def instances(netlist):
    """Hdl21 SPICE instances as {name: (nets, model, params)}, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        if not line.startswith("x"):
            continue
        fields = line.split()
        params = dict(re.findall(r"(\w+)='([^']*)'", line))
        words = [field for field in fields[1:] if "=" not in field]
        found[fields[0][1:]] = (words[:-1], words[-1], params)
    return found


# CASES
@pytest.mark.parametrize("name, target_ohm", [("rppd_ring", 895.0), ("rppd_buffer", 1380.0)])
def test_vco_loads_near_target(name, target_ohm):
    assert hand_ohm(by_name(name)) == pytest.approx(target_ohm, rel=0.01)


def test_cases_resolve():
    assert [params["cell"] for params in RESOLVED] == ["rppd_ring", "rppd_buffer", "rppd_wide"]
    assert by_name("rppd_buffer")["unit_l_um"] == 2.415
    wide = by_name("rppd_wide")
    assert (wide["series"], wide["parallel"], wide["units_per_load"], wide["dummies"]) == (3, 2, 6, 4)
    assert all(params["ports"] == ["VDD", "OUT1", "OUT2", "VSS"] for params in RESOLVED)


def test_squares_scale_with_width():
    case = dict(UNIT, unit_w_um=2.0, squares=1.5)
    del case["unit_l_um"]
    params = resolve(case)
    assert (params["unit_w_um"], params["unit_l_um"], params["squares"]) == (2.0, 3.0, 1.5)


# PAST EACH LIMIT
@pytest.mark.parametrize("key", ["unit_w_um", "unit_l_um"])
def test_unit_at_pcell_minimum(key):
    assert resolve(dict(UNIT, **{key: 0.5}))[key] == 0.5


@pytest.mark.parametrize("key", ["unit_w_um", "unit_l_um"])
@pytest.mark.parametrize("value, says", [(0.495, "under 0.5 um"), (1.002, "not a multiple of 5 nm"),
                                         (1000.005, "over 1000 um"), (0, "positive number"),
                                         (True, "positive number"), ("1", "positive number")])
def test_unit_refused(key, value, says):
    with pytest.raises(CaseError, match=says):
        resolve(dict(UNIT, **{key: value}))


@pytest.mark.parametrize("width, squares", [(1.0, 0.495), (2.0, 0.2475)])
def test_fewer_squares_than_the_pcell_allows(width, squares):
    case = dict(UNIT, unit_w_um=width, squares=squares)
    del case["unit_l_um"]
    with pytest.raises(CaseError, match=rf"squares = {squares} on a {width:g} um unit: rppd L = 0.495 um is under 0.5"):
        resolve(case)
    assert resolve(dict(case, squares=0.5 / width))["unit_l_um"] == 0.5


def test_length_given_twice_or_never():
    with pytest.raises(CaseError, match="exactly one of unit_l_um and squares"):
        resolve(dict(UNIT, squares=3.0))
    case = dict(UNIT)
    del case["unit_l_um"]
    with pytest.raises(CaseError, match="exactly one of unit_l_um and squares"):
        resolve(case)


@pytest.mark.parametrize("key", ["series", "parallel"])
@pytest.mark.parametrize("count", [0, -1, 1.0, True])
def test_unit_count_refused(key, count):
    with pytest.raises(CaseError, match=rf"{key} = .* must be a whole number of at least 1"):
        resolve(dict(UNIT, **{key: count}))


@pytest.mark.parametrize("dummies", [0, 1, 3])
def test_dummies_refused(dummies):
    with pytest.raises(CaseError, match=r"dummies = .* must be an even whole number of at least 2"):
        resolve(dict(UNIT, dummies=dummies))


@pytest.mark.parametrize("dummies", [2, 4])
def test_dummies_even(dummies):
    assert resolve(dict(UNIT, dummies=dummies))["dummies"] == dummies


def test_unknown_key():
    with pytest.raises(CaseError, match="unknown keys resistance_ohm"):
        resolve(dict(UNIT, resistance_ohm=940))


@pytest.mark.parametrize("key", ["unit_w_um", "series", "parallel"])
def test_missing_key(key):
    case = dict(UNIT)
    del case[key]
    with pytest.raises(CaseError, match=f"lacks {key}"):
        resolve(case)


def test_garbled_file(tmp_path):
    path = tmp_path / "rppd_load.toml"
    path.write_text("[[rppd_load]\nname = \"rppd_bad\"\nunit_w_um = 1.0\n")
    with pytest.raises(CaseError, match="not valid TOML"):
        load_cases(path)


def test_garbled_case_names_file_and_case(tmp_path):
    path = tmp_path / "rppd_load.toml"
    path.write_text("[[rppd_load]]\nname = \"rppd_short\"\nunit_w_um = 1.0\nsquares = 0.4\nseries = 2\n"
                    "parallel = 1\n")
    with pytest.raises(CaseError) as error:
        load_cases(path)
    assert "rppd_load.toml" in str(error.value)
    assert "case 'rppd_short'" in str(error.value)
    assert "under 0.5 um" in str(error.value)


# SCHEMATIC
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return hdl21_netlists(RESOLVED, tmp_path_factory.mktemp("rppd_load"))


def unit_resistance(found, start, end):
    """Resistance from start to end when every unit between them is 1 ohm."""
    nodes = sorted({net for nets, _, _ in found.values() for net in nets[:2]})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for nets, _, _ in found.values():
        a, b = index[nets[0]], index[nets[1]]
        conductance[a, a] += 1
        conductance[b, b] += 1
        conductance[a, b] -= 1
        conductance[b, a] -= 1
    grounded = [k for k in range(len(nodes)) if k != index[end]]
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    voltage = np.linalg.solve(conductance[np.ix_(grounded, grounded)], current[grounded])
    return voltage[grounded.index(index[start])]


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_schematic(netlists, params):
    netlist = netlists[params["cell"]]
    assert re.search(rf"^\.SUBCKT {params['cell']}\s+\+ VDD OUT1 OUT2 VSS\s*$", netlist, re.M)
    found = instances(netlist)
    size = {"w": f"{params['unit_w_um']:g}u", "l": f"{params['unit_l_um']:g}u", "m": "1"}
    count = params["series"] * params["parallel"]
    expected = {f"R{load}_{k}" for load in ("OUT1", "OUT2") for k in range(1, count + 1)}
    expected |= {f"RDUMMY_{k}" for k in range(1, params["dummies"] + 1)}
    assert set(found) == expected
    for name, (nets, model, values) in found.items():
        assert model == "rppd"
        assert values == size
        assert nets[2] == "VSS"
        if name.startswith("RDUMMY"):
            assert nets == ["VSS", "VSS", "VSS"]

    inner = {net for nets, _, _ in found.values() for net in nets} - set(params["ports"])
    assert inner == {f"{load}_{stage}" for load in ("OUT1", "OUT2") for stage in range(1, params["series"])}
    for load in ("OUT1", "OUT2"):
        units = {name: value for name, value in found.items() if name.startswith(f"R{load}_")}
        assert unit_resistance(units, "VDD", load) == pytest.approx(params["series"] / params["parallel"])


# BENCH DECK
def test_bench_needs_a_load():
    with pytest.raises(ValueError, match="no rppd load pair"):
        rppd_bench(HBT)


def test_bench_refuses_a_name_ngspice_cannot_hold():
    with pytest.raises(ValueError, match="ngspice vector"):
        rppd_bench([dict(RESOLVED[0], cell="2rppd")])


def test_bench_text():
    deck = rppd_bench(HBT + RESOLVED)
    lines = deck.splitlines()
    assert lines[0] == "rppd load pair resistance bench"
    assert lines[1] == "* generated by python -m ovate_cells.benches from tests/cases/primitives"
    assert "set num_threads=1" in lines
    assert f".param load_drop = {LOAD_DROP_V:g}" in lines
    assert len(re.findall(rf"(?<![\w.]){re.escape(f'{LOAD_DROP_V:g}')}(?![\w.])", deck)) == 1
    assert not re.search(r"^\s*\.(lib|include|subckt)\b", deck, re.I | re.M)
    assert not re.search(r"\bm\s*=", deck, re.I)
    assert [f"X{k} vdd_{k} out1_{k} out2_{k} 0 {params['cell']}" for k, params in enumerate(RESOLVED, 1)] == \
        [line for line in lines if line.startswith("X")]


# BENCH RUN
def figures(run_dir):
    return {(cell, load): float(value)
            for cell, load, value in FIGURE.findall((run_dir / "ngspice.log").read_text())}


def run_bench(resolved, netlists, run_dir, section="res_typ", vdd=1.2):
    deck = schematic_deck(rppd_bench(resolved), [netlists[params["cell"]] for params in resolved],
                          vdd=vdd, sections={"res": section})
    run_deck(deck, run_dir)
    return figures(run_dir)


@pytest.mark.parametrize("section, vdd", [("res_typ", 1.2), ("res_bcs", 1.32), ("res_wcs", 1.08)])
def test_resistance_against_hand_calculation(netlists, run_dir, section, vdd):
    measured = run_bench(RESOLVED, netlists, run_dir, section, vdd)
    assert set(measured) == {(params["cell"], load) for params in RESOLVED for load in ("out1", "out2")}
    for params in RESOLVED:
        for load in ("out1", "out2"):
            assert measured[params["cell"], load] == pytest.approx(hand_ohm(params, section), rel=TOLERANCE)


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_tolerance_catches_errors(params):
    figures = rppd_figures()
    hand = hand_ohm(params)
    unit = hand * params["parallel"] / params["series"]
    body = figures.rsh_ohm * params["unit_l_um"] / (params["unit_w_um"] + figures.width_offset_um)
    wrong = [2 * hand, hand / 2, -hand, unit * params["parallel"] / params["series"],
             body * params["series"] / params["parallel"],
             (body + figures.end_ohm_um / params["unit_w_um"]) * params["series"] / params["parallel"]]
    for value in wrong:
        assert abs(value / hand - 1) > TOLERANCE


@pytest.mark.parametrize("order", [("rppd_ring", "rppd_wide"), ("rppd_wide", "rppd_ring")])
def test_each_load_named_in_both_orders(netlists, run_dir, order):
    resolved = [by_name(name) for name in order]
    measured = run_bench(resolved, netlists, run_dir)
    assert [cell for cell, _ in measured] == [order[0], order[0], order[1], order[1]]
    for params in resolved:
        for load in ("out1", "out2"):
            assert measured[params["cell"], load] == pytest.approx(hand_ohm(params), rel=TOLERANCE)


@pytest.mark.parametrize("meter, load", [("VOUT1_2", "OUT1"), ("VOUT2_3", "OUT2")])
def test_nan_stops_the_run(netlists, run_dir, meter, load):
    deck = schematic_deck(rppd_bench(RESOLVED), [netlists[params["cell"]] for params in RESOLVED])
    reading = f"i({meter})"
    assert deck.count(reading) == 1
    deck = deck.replace(reading, "nan_current").replace("\nop\n", f"\nop\nlet nan_current = {NAN}\n")
    with pytest.raises(SimulationError):
        run_deck(deck, run_dir)
    cell = RESOLVED[int(meter[-1]) - 1]["cell"]
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: {cell} {load} resistance is not a number$", log, re.M)
    assert (cell, load.lower()) not in figures(run_dir)


def test_missing_cell(netlists, run_dir):
    with pytest.raises(SimulationError):
        run_deck(schematic_deck(rppd_bench(RESOLVED), [netlists["rppd_ring"], netlists["rppd_wide"]]), run_dir)


# AGAINST THE HAND FIGURE
ERROR = re.compile(r"^rppd_error_pct = (\S+)$", re.M)


def stub(params, errors):
    hand = hand_ohm(params)
    lines = [f".subckt {params['cell']} VDD OUT1 OUT2 VSS"]
    for load, error in zip(("OUT1", "OUT2"), errors):
        lines.append(f"R{load} VDD {load} {hand * (1 + error):.9g}")
    return "\n".join(lines + [f".ends {params['cell']}"])


def worst_error(run_dir):
    found = ERROR.findall((run_dir / "ngspice.log").read_text())
    assert len(found) == 1
    return float(found[0])


def test_schematic_meets_the_hand_figure(netlists, run_dir):
    run_bench(RESOLVED, netlists, run_dir)
    assert worst_error(run_dir) < 0.01


@pytest.mark.parametrize("errors, worst", [
    (((0.02, -0.005), (0.0, 0.0)), 2.0),
    (((-0.005, 0.02), (0.0, 0.0)), 2.0),
    (((0.0, 0.0), (0.005, -0.03)), 3.0),
    (((0.0, 0.0), (-0.03, 0.005)), 3.0),
], ids=["out1_high", "out2_high", "second_low", "second_low_first_load"])
def test_worst_error_in_both_orders(errors, worst, run_dir):
    resolved = [by_name("rppd_ring"), by_name("rppd_wide")]
    deck = schematic_deck(rppd_bench(resolved), [stub(params, error) for params, error in zip(resolved, errors)])
    run_deck(deck, run_dir)
    assert worst_error(run_dir) == pytest.approx(worst, rel=1e-4)


def test_hand_figure_in_the_deck():
    deck = rppd_bench(RESOLVED)
    hands = [float(value) for value in re.findall(r"^let hand = (\S+)$", deck, re.M)]
    assert hands == pytest.approx([hand_ohm(params) for params in RESOLVED], rel=1e-5)

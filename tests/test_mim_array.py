import re

import pytest

from conftest import ROOT, hdl21_netlists
from ovate_cells.benches import schematic_deck
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.common import CaseError
from ovate_cells.cells.mim_array.bench import FREQUENCY_HZ
from ovate_cells.cells.mim_array.bench import deck as mim_bench
from ovate_cells.cells.mim_array.params import resolve
from ovate_cells.sizing.ngspice import SimulationError, run_deck
from ovate_cells.sizing.passives import cmim_capacitance, cmim_figures

CASES = ROOT / "tests" / "cases" / "primitives" / "mim_array.toml"
RESOLVED = load_cases(CASES)
UNIT = {"name": "mim_test", "unit_w_um": 2.0, "unit_l_um": 2.0, "units": 2}
FIGURE = re.compile(r"^(\w+)_capacitance_ff = (\S+)$", re.M)
TOLERANCE = 0.005           # the perimeter is 2.3 % of the wide array and 6 % of the node array
NAN = "1e308*10 - 1e308*10"
HBT = [{"cell": "hbt_pair_nx1", "kind": "hbt_pair", "ports": ["C1", "C2", "B1", "B2", "E", "VSS"]}]


def hand_ff(params, section="cap_typ"):
    return params["units"] * cmim_capacitance(params["unit_w_um"], params["unit_l_um"], section) * 1e15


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
def test_node_array_in_range():
    # The array's own top-plate wiring adds about 3 fF in signoff's extraction, and the row mim_node_load holds
    # the extracted node at 15 to 19 fF, so the drawn capacitors alone sit 3 fF under that range.
    node = by_name("mim_node")
    assert 12.0 <= hand_ff(node) <= 16.0
    assert node["units"] % 2 == 0


def test_cases_resolve():
    assert [params["cell"] for params in RESOLVED] == ["mim_node", "mim_wide"]
    wide = by_name("mim_wide")
    assert (wide["unit_w_um"], wide["unit_l_um"], wide["units"], wide["dummies"]) == (5.0, 4.0, 8, 16)
    assert by_name("mim_node")["dummies"] == 12
    assert all(params["ports"] == ["TOP", "BOT"] for params in RESOLVED)


# PAST EACH LIMIT
@pytest.mark.parametrize("key", ["unit_w_um", "unit_l_um"])
def test_unit_at_pcell_minimum(key):
    assert resolve(dict(UNIT, **{key: 1.14}))[key] == 1.14


@pytest.mark.parametrize("key", ["unit_w_um", "unit_l_um"])
@pytest.mark.parametrize("value, says", [(1.135, "under 1.14 um"), (1.142, "not a multiple of 5 nm"),
                                         (1000.005, "over 1000 um"), (0, "positive number"),
                                         (True, "positive number"), ("2", "positive number")])
def test_unit_refused(key, value, says):
    with pytest.raises(CaseError, match=says):
        resolve(dict(UNIT, **{key: value}))


@pytest.mark.parametrize("units", [3, 1, 0, -2, 2.0, True])
def test_units_refused(units):
    with pytest.raises(CaseError, match=r"units = .* must be an even whole number of at least 2"):
        resolve(dict(UNIT, units=units))


@pytest.mark.parametrize("units", [2, 4])
def test_units_even(units):
    assert resolve(dict(UNIT, units=units))["units"] == units


def test_dummies_not_a_key():
    with pytest.raises(CaseError, match="unknown keys dummies"):
        resolve(dict(UNIT, dummies=4))


@pytest.mark.parametrize("units, dummies", [(2, 10), (4, 12), (8, 16)])
def test_dummies_ring_the_block(units, dummies):
    assert resolve(dict(UNIT, units=units))["dummies"] == dummies


def test_unknown_key():
    with pytest.raises(CaseError, match="unknown keys unit_c_ff"):
        resolve(dict(UNIT, unit_c_ff=6.3))


@pytest.mark.parametrize("key", ["unit_w_um", "unit_l_um", "units"])
def test_missing_key(key):
    case = dict(UNIT)
    del case[key]
    with pytest.raises(CaseError, match=f"lacks {key}"):
        resolve(case)


def test_garbled_file(tmp_path):
    path = tmp_path / "mim_array.toml"
    path.write_text("[[mim_array]]\nname = \"mim_bad\"\nunit_w_um = 2.0\nunit_l_um = \nunits = 2\n")
    with pytest.raises(CaseError, match="not valid TOML"):
        load_cases(path)


def test_garbled_case_names_file_and_case(tmp_path):
    path = tmp_path / "mim_array.toml"
    path.write_text("[[mim_array]]\nname = \"mim_odd\"\nunit_w_um = 2.0\nunit_l_um = 2.0\nunits = 3\n")
    with pytest.raises(CaseError) as error:
        load_cases(path)
    assert "mim_array.toml" in str(error.value)
    assert "case 'mim_odd'" in str(error.value)


# SCHEMATIC
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return hdl21_netlists(RESOLVED, tmp_path_factory.mktemp("mim_array"))


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_schematic(netlists, params):
    netlist = netlists[params["cell"]]
    assert re.search(rf"^\.SUBCKT {params['cell']}\s+\+ TOP BOT\s*$", netlist, re.M)
    found = instances(netlist)
    size = {"w": f"{params['unit_w_um']:g}u", "l": f"{params['unit_l_um']:g}u", "m": "1"}
    units = {f"CTOP_{k}" for k in range(1, params["units"] + 1)}
    dummies = {f"CDUMMY_{k}" for k in range(1, params["dummies"] + 1)}
    assert set(found) == units | dummies
    for name, (nets, model, values) in found.items():
        assert model == "cap_cmim"
        assert values == size
        assert nets == (["TOP", "BOT"] if name in units else ["BOT", "BOT"])


# BENCH DECK
def test_bench_needs_an_array():
    with pytest.raises(ValueError, match="no MIM array"):
        mim_bench(HBT)


def test_bench_refuses_a_name_ngspice_cannot_hold():
    with pytest.raises(ValueError, match="ngspice vector"):
        mim_bench([dict(RESOLVED[0], cell="mim-node")])


def test_bench_text():
    deck = mim_bench(HBT + RESOLVED)
    lines = deck.splitlines()
    assert lines[0] == "MIM array capacitance bench"
    assert lines[1] == "* generated by python -m ovate_cells.benches from tests/cases/primitives"
    assert "set num_threads=1" in lines
    assert not re.search(r"^\s*\.(lib|include|subckt)\b", deck, re.I | re.M)
    assert not re.search(r"\bm\s*=", deck, re.I)
    assert len(re.findall(rf"(?<![\w.]){re.escape(f'{FREQUENCY_HZ:g}')}(?![\w.])", deck)) == 1
    assert [f"X{k} top_{k} 0 {params['cell']}" for k, params in enumerate(RESOLVED, 1)] == \
        [line for line in lines if line.startswith("X")]


# BENCH RUN
def figures(run_dir):
    return {name: float(value) for name, value in FIGURE.findall((run_dir / "ngspice.log").read_text())}


def run_bench(resolved, netlists, run_dir, section="cap_typ"):
    deck = schematic_deck(mim_bench(resolved), [netlists[params["cell"]] for params in resolved],
                          sections={"cap": section})
    run_deck(deck, run_dir)
    return figures(run_dir)


@pytest.mark.parametrize("section", ["cap_typ", "cap_bcs", "cap_wcs"])
def test_capacitance_against_hand_calculation(netlists, run_dir, section):
    measured = run_bench(RESOLVED, netlists, run_dir, section)
    assert set(measured) == {params["cell"] for params in RESOLVED}
    for params in RESOLVED:
        assert measured[params["cell"]] == pytest.approx(hand_ff(params, section), rel=TOLERANCE)


@pytest.mark.parametrize("params", RESOLVED, ids=lambda params: params["cell"])
def test_tolerance_catches_errors(params):
    figures = cmim_figures()
    hand = hand_ff(params)
    area_only = params["units"] * figures.carea_f_um2 * params["unit_w_um"] * params["unit_l_um"] * 1e15
    one_side = hand - params["units"] * figures.cjsw_f_um * (params["unit_w_um"] + params["unit_l_um"]) * 1e15
    for wrong in (2 * hand, hand / 2, -hand, area_only, one_side, hand / params["units"] * (params["units"] + 2)):
        assert abs(wrong / hand - 1) > TOLERANCE


@pytest.mark.parametrize("order", [("mim_node", "mim_wide"), ("mim_wide", "mim_node")])
def test_each_array_named_in_both_orders(netlists, run_dir, order):
    resolved = [by_name(name) for name in order]
    measured = run_bench(resolved, netlists, run_dir)
    assert list(measured) == list(order)
    for params in resolved:
        assert measured[params["cell"]] == pytest.approx(hand_ff(params), rel=TOLERANCE)


def test_nan_stops_the_run(netlists, run_dir):
    deck = schematic_deck(mim_bench(RESOLVED), [netlists[params["cell"]] for params in RESOLVED])
    reading = "imag(i(VTOP_2))"
    assert deck.count(reading) == 1
    deck = deck.replace(reading, "nan_current")
    deck = re.sub(r"^(ac lin .*)$", rf"\1\nlet nan_current = {NAN}", deck, flags=re.M)
    with pytest.raises(SimulationError):
        run_deck(deck, run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(r"^ERROR: mim_wide capacitance is not a number$", log, re.M)
    assert "mim_wide" not in figures(run_dir)


def test_missing_cell(netlists, run_dir):
    with pytest.raises(SimulationError):
        run_deck(schematic_deck(mim_bench(RESOLVED), [netlists["mim_node"]]), run_dir)

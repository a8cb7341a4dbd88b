import math
import re

import pytest

from conftest import ROOT, hdl21_netlists
from ovate_cells.benches import schematic_deck
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.hbt_pair.bench import NAME, SWEEP_MV, TAIL_UA, deck
from ovate_cells.sizing import thermal_voltage
from ovate_cells.sizing.ngspice import SimulationError, run_deck

FIGURE = re.compile(r"^(delta_vbe_\w+) = (\S+)$", re.M)
CASES = ROOT / "tests" / "cases" / "primitives" / "hbt_pair.toml"
PORTS = ["C1", "C2", "B1", "B2", "E", "VSS"]
NAN = "1e308*10 - 1e308*10"
TEMP_C = 27
CORNERS = {
    "tt": (1.2, 27, {}),
    "ss_cold": (1.08, -40, {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs"}),
    "ff_hot": (1.32, 85, {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_bcs", "cap": "cap_bcs"}),
}
BAND = 0.20             # against UT ln 2, the limit the bench comment names


def pair(cell, ports=PORTS):
    return {"cell": cell, "kind": "hbt_pair", "nx": 1, "ports": list(ports)}


def ideal_mv(temp_c=TEMP_C):
    return thermal_voltage(temp_c) * math.log(2) * 1000


# STUB PAIRS
# Two ideal Gummel-Poon npns with no resistance and a beta of 1e9. The 2:1 split then falls at
# NF UT ln(2 area2 / area1), with C1 taking the larger current when B1 is the higher base.
def stub(cell, nf=1.0, area2=1.0, crossed=False, ports=PORTS):
    first, second = ("C2", "C1") if crossed else ("C1", "C2")
    return "\n".join([
        f".subckt {cell} {' '.join(ports)}",
        f"Q1 {first} B1 E qstub_{cell} 1",
        f"Q2 {second} B2 E qstub_{cell} {area2:.12g}",
        f".model qstub_{cell} npn is=1e-16 nf={nf:g} bf=1e9",
        f".ends {cell}",
    ])


def stub_step_mv(nf=1.0, area2=1.0):
    return nf * thermal_voltage(TEMP_C) * math.log(2 * area2) * 1000


def stub_deck(resolved, stubs):
    title, body = deck(resolved).split("\n", 1)
    return "\n".join([title, ".param vdd=1.2", f".temp {TEMP_C}", *stubs, body])


def figures(run_dir):
    return {name: float(value) for name, value in FIGURE.findall((run_dir / "ngspice.log").read_text())}


def error_pct(step_mv, temp_c=TEMP_C):
    return abs(step_mv / ideal_mv(temp_c) - 1) * 100


# WORST OF
# The second pair of each order has the larger error of the other sign, so a signed worst would fail.
@pytest.mark.parametrize("nfs", [(1.05, 0.90), (0.90, 1.05), (1.15, 0.95), (0.95, 1.15)])
def test_worst_pair_in_both_orders(run_dir, nfs):
    cells = ["stub_a", "stub_b"]
    run_deck(stub_deck([pair(cell) for cell in cells], [stub(cell, nf) for cell, nf in zip(cells, nfs)]), run_dir)
    expected = {f"delta_vbe_mv_{cell}": pytest.approx(stub_step_mv(nf), rel=1e-5) for cell, nf in zip(cells, nfs)}
    expected["delta_vbe_error_pct"] = pytest.approx(max(abs(nf - 1) for nf in nfs) * 100, abs=1e-3)
    assert figures(run_dir) == expected


def test_exact_pair(run_dir):
    run_deck(stub_deck([pair("stub")], [stub("stub")]), run_dir)
    assert figures(run_dir) == {"delta_vbe_mv_stub": pytest.approx(ideal_mv(), rel=1e-5),
                                "delta_vbe_error_pct": pytest.approx(0, abs=1e-3)}


def test_ports_follow_the_cell_order(run_dir):
    ports = ["VSS", "E", "B2", "C2", "B1", "C1"]
    run_deck(stub_deck([pair("stub", ports)], [stub("stub", area2=2, ports=ports)]), run_dir)
    assert figures(run_dir)["delta_vbe_mv_stub"] == pytest.approx(stub_step_mv(area2=2), rel=1e-5)


# RATIO SENSE
# A bench that split the other way round would read UT ln(area2 / 2): 0 and -3 UT ln 2 here.
@pytest.mark.parametrize("area2, multiple", [(2, 2), (0.25, -1)])
def test_larger_current_on_the_higher_base(run_dir, area2, multiple):
    run_deck(stub_deck([pair("stub")], [stub("stub", area2=area2)]), run_dir)
    assert figures(run_dir)["delta_vbe_mv_stub"] == pytest.approx(multiple * ideal_mv(), rel=1e-5)


def test_crossed_pair_reads_negative(run_dir):
    run_deck(stub_deck([pair("stub")], [stub("stub", crossed=True)]), run_dir)
    assert figures(run_dir) == {"delta_vbe_mv_stub": pytest.approx(-ideal_mv(), rel=1e-5),
                                "delta_vbe_error_pct": pytest.approx(200, abs=1e-3)}


# SWEEP LIMIT
@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_inside_the_sweep(run_dir, sign):
    area2 = math.exp(sign * 0.99 * SWEEP_MV / 1000 / thermal_voltage(TEMP_C)) / 2
    run_deck(stub_deck([pair("stub")], [stub("stub", area2=area2)]), run_dir)
    assert figures(run_dir)["delta_vbe_mv_stub"] == pytest.approx(sign * 0.99 * SWEEP_MV, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_past_the_sweep_stops_the_run(run_dir, sign):
    area2 = math.exp(sign * 1.01 * SWEEP_MV / 1000 / thermal_voltage(TEMP_C)) / 2
    with pytest.raises(SimulationError):
        run_deck(stub_deck([pair("stub")], [stub("stub", area2=area2)]), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: stub collector currents do not split 2:1 within {SWEEP_MV:g} mV", log, re.M)
    assert figures(run_dir) == {}


# NOT A NUMBER
# No circuit hands the control block a NaN, so the reading or the step is replaced after the sweep.
@pytest.mark.parametrize("index", [1, 2])
def test_nan_current_stops_the_run(run_dir, index):
    cells = ["stub_a", "stub_b"]
    text = stub_deck([pair(cell) for cell in cells], [stub(cell) for cell in cells])
    reading = f"i(VC2_{index})"
    assert text.count(reading) == 1
    text = text.replace(reading, "nan_current").replace("\nlet split", f"\nlet nan_current = {NAN}\nlet split")
    with pytest.raises(SimulationError):
        run_deck(text, run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: {cells[index - 1]} collector current is not a number$", log, re.M)
    assert figures(run_dir) == {}


@pytest.mark.parametrize("index", [1, 2])
def test_nan_step_stops_the_run(run_dir, index):
    cells = ["stub_a", "stub_b"]
    text = stub_deck([pair(cell) for cell in cells], [stub(cell) for cell in cells])
    meas = "meas dc step_v find v(vd) when balance=0\n"
    parts = text.split(meas)
    assert len(parts) == 3
    parts[index] = f"let step_v = {NAN}\n" + parts[index]
    with pytest.raises(SimulationError):
        run_deck(meas.join(parts), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: {cells[index - 1]} base step at a 2:1 split is not a number$", log, re.M)
    assert figures(run_dir) == {}


def test_missing_cell(run_dir):
    with pytest.raises(SimulationError):
        run_deck(stub_deck([pair("stub")], []), run_dir)


# RENDERED DECK
def test_bench_needs_a_pair():
    mirror = {"cell": "tail_mirror_s", "kind": "tail_mirror", "ports": ["IREF", "OUT1", "VSS"]}
    for resolved in ([], [mirror]):
        with pytest.raises(ValueError, match="no hbt_pair"):
            deck(resolved)


@pytest.mark.parametrize("ports", [PORTS[:-1], PORTS[:-1] + ["SUB"], None, "C1 C2 B1 B2 E VSS"])
def test_garbled_ports(ports):
    case = pair("hbt_pair_nx1")
    case["ports"] = ports
    with pytest.raises(ValueError, match="hbt_pair_nx1"):
        deck([case])


@pytest.mark.parametrize("cell", ["hbt-pair", "HBT_pair", "1pair", "", None])
def test_cell_name_unusable_as_a_vector(cell):
    with pytest.raises(ValueError, match="cell name"):
        deck([pair(cell)])


def test_deck_from_the_cases():
    text = deck(load_cases(CASES))
    lines = text.splitlines()
    assert NAME == "hbt_pair"
    assert lines[0] == "HBT pair base step bench"
    assert lines[1] == "* generated by python -m ovate_cells.benches from tests/cases/primitives"
    assert lines.count(f".param itail = {TAIL_UA:g}u") == 1
    assert len(re.findall(rf"(?<![\w.]){TAIL_UA:g}(?![\d.])", text)) == 1
    assert "set num_threads=1" in lines
    assert "X1 c1_1 c2_1 b1_1 b2_1 e_1 0 hbt_pair_nx1" in lines
    assert "X2 c1_2 c2_2 b1_2 b2_2 e_2 0 hbt_pair_nx2" in lines
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.I | re.M)
    assert not re.search(r"\bm\s*=", text, re.I)


# THE CELLS
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return hdl21_netlists(load_cases(CASES), tmp_path_factory.mktemp("hbt_pair_netlists"))


@pytest.mark.parametrize("corner", CORNERS)
def test_cells_against_ut_ln2(run_dir, netlists, corner):
    vdd, temp_c, sections = CORNERS[corner]
    text = schematic_deck(deck(load_cases(CASES)), list(netlists.values()), vdd=vdd, temp=temp_c, sections=sections)
    run_deck(text, run_dir)
    values = figures(run_dir)
    steps = {cell: values[f"delta_vbe_mv_{cell}"] for cell in netlists}
    for cell, step_mv in steps.items():
        assert (1 - BAND) * ideal_mv(temp_c) < step_mv < (1 + BAND) * ideal_mv(temp_c), cell
    worst = max(error_pct(step_mv, temp_c) for step_mv in steps.values())
    assert values["delta_vbe_error_pct"] == pytest.approx(worst, abs=1e-4)


# npn13G2_NX_vbic in sg13g2_hbt_mod.lib, hbt_typ
NF = 1.018
EA_V = 1.056
XIS = 2.3
BETA = 800              # npn13g2.csv, 27 C, 50 to 100 uA


def vbic_card(nx):
    return {"re_ohm": 7.13 * 4 / nx, "rb_ohm": (6.93 + 22.0) * (4 / nx) ** 0.95, "ikf_a": 0.009 * nx / 4,
            "rth_k_per_w": 3.26e3 * (4 / nx) ** 0.9}


def hand_step_mv(nx, vbe_v, temp_c=TEMP_C):
    """Base step at the 2:1 split of the tail with the model's NF, RE, RB, IKF and self-heating."""
    ut = thermal_voltage(temp_c)
    card = vbic_card(nx)
    high = TAIL_UA * 1e-6 * 2 / 3
    low = TAIL_UA * 1e-6 / 3
    step = NF * ut * math.log(2)
    step += (card["re_ohm"] * (1 + 1 / BETA) + card["rb_ohm"] / BETA) * (high - low)
    step += NF * ut * math.log((1 + high / card["ikf_a"]) / (1 + low / card["ikf_a"]))

    # the larger current heats its own device, which then needs less VBE
    rise_k = card["rth_k_per_w"] * (high - low) * vbe_v     # VCE is one VBE, bases at the supply
    step += rise_k * (vbe_v - XIS * ut - EA_V) / (temp_c + 273.15)
    return step * 1000


# VBE at 100 uA, 27 C, from npn13g2.csv
@pytest.mark.parametrize("cell, nx, vbe_v", [("hbt_pair_nx1", 1, 0.790), ("hbt_pair_nx2", 2, 0.770)])
def test_cells_against_hand_calculation(run_dir, netlists, cell, nx, vbe_v):
    run_deck(schematic_deck(deck(load_cases(CASES)), list(netlists.values())), run_dir)
    assert figures(run_dir)[f"delta_vbe_mv_{cell}"] == pytest.approx(hand_step_mv(nx, vbe_v), rel=0.02)

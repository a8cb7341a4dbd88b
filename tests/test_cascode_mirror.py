import math
import re

import pytest

from conftest import ROOT, hdl21_netlists
from ovate_cells.benches import schematic_deck
from ovate_cells.cells.cases import CaseError, load_cases
from ovate_cells.cells.cascode_mirror import params as cascode_params
from ovate_cells.cells.cascode_mirror.bench import LOW_ALLOWANCE_V, NAME, SUPPLY_GAP_V, deck
from ovate_cells.cells.cascode_mirror.params import resolve
from ovate_cells.kit import L_MAX_UM, L_MIN_UM
from ovate_cells.sizing import size_mos, thermal_voltage, vdsat
from ovate_cells.sizing.core import redraw
from ovate_cells.sizing.ngspice import SimulationError, run_deck

CASES = ROOT / "tests" / "cases" / "primitives" / "cascode_mirror.toml"
RESOLVED = load_cases(CASES)
BY_NAME = {params["cell"]: params for params in RESOLVED}
FIGURE = re.compile(r"^(cascode_\w+) = (\S+)$", re.M)
NAMES = ["cascode_error_pct", "cascode_error_high_pct", "cascode_rout_mohm", "cascode_rout_high_mohm"]
VDD_V = 1.2
ID_REF_A = 50e-6
RATIO = 2
NAN = "1e308*10 - 1e308*10"
SMALL = {"name": "small", "bias": "stacked_diode", "id_out_ua": 20, "l_um": 2, "ic": 2, "l_cascode_um": 1,
         "ic_cascode": 2, "outputs": 2, "units_out": 4, "units_ref": 2}
ITOT = {"name": "itot", "model": "sg13_lv_pmos", "bias": "lv_branch", "id_out_ua": 153, "l_um": 3.2, "ic": 40,
        "l_cascode_um": 0.5, "ic_cascode": 3, "outputs": 2, "units_out": 2, "units_ref": 2, "section": "mos_ss",
        "temp_c": -40}


# STUB CELLS
def mirror(cell, outputs, rail="VSS", lv=False, vout_min_v=0.5):
    outs = [f"OUT{k}" for k in range(1, outputs + 1)]
    units = {"IREF": 2, **{out: 2 * RATIO for out in outs}}
    params = {"cell": cell, "kind": "cascode_mirror", "rail": rail, "units": units, "id_ref_a": ID_REF_A,
              "vout_min_v": vout_min_v, "ports": ["IREF", *(["ICASC"] if lv else []), *outs, rail]}
    if lv:
        params["id_bias_a"] = ID_REF_A / 2
    return params


def stub(params, errors, resistances=None):
    """Reference and bias on resistors, each output an exact current with an optional resistor to the rail."""
    rail = params["rail"]
    lines = [f".subckt {params['cell']} {' '.join(params['ports'])}", f"RREF IREF {rail} 10k"]
    if "ICASC" in params["ports"]:
        lines.append(f"RCASC ICASC {rail} 10k")
    for k, error in enumerate(errors, 1):
        current = f"{ID_REF_A * RATIO * (1 + error):.12g}"
        lines.append(f"IOUT{k} OUT{k} {rail} {current}" if rail == "VSS" else f"IOUT{k} {rail} OUT{k} {current}")
        if resistances:
            lines.append(f"ROUT{k} OUT{k} {rail} {resistances[k - 1]:g}")
    lines.append(f".ends {params['cell']}")
    return "\n".join(lines)


def stub_deck(resolved, stubs):
    title, body = deck(resolved).split("\n", 1)
    return "\n".join([title, f".param vdd={VDD_V:g}", *stubs, body])


def figures(run_dir):
    return [(name, float(value)) for name, value in FIGURE.findall((run_dir / "ngspice.log").read_text())]


def expected(params_and_outputs):
    """Figures the stub mirrors must print, computed from (params, errors, resistances)."""
    low, high, g_low, g_high = [], [], [], []
    for params, errors, resistances in params_and_outputs:
        v_low = params["vout_min_v"] + LOW_ALLOWANCE_V
        v_high = VDD_V - SUPPLY_GAP_V
        for error, resistance in zip(errors, resistances):
            low.append(abs(error + v_low / resistance / (ID_REF_A * RATIO)) * 100)
            high.append(abs(error + v_high / resistance / (ID_REF_A * RATIO)) * 100)
            g_low.append(1 / resistance)
            g_high.append(1 / resistance)
    return [max(low), max(high), 1e-6 / max(g_low), 1e-6 / max(g_high)]


# WORST OF
@pytest.mark.parametrize("errors", [(0.005, -0.02), (-0.02, 0.005)])
@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_worst_error_in_both_orders(run_dir, errors, rail):
    params = mirror("stub", 2, rail)
    resistances = (1e12, 1e12)
    run_deck(stub_deck([params], [stub(params, errors, resistances)]), run_dir)
    assert [name for name, _ in figures(run_dir)] == NAMES
    values = [value for _, value in figures(run_dir)]
    assert values[:2] == pytest.approx([2, 2], rel=1e-5)
    assert values == pytest.approx(expected([(params, errors, resistances)]), rel=1e-6)


@pytest.mark.parametrize("resistances", [(2e6, 5e6), (5e6, 2e6)])
def test_least_resistance_in_both_orders(run_dir, resistances):
    params = mirror("stub", 2, lv=True)
    run_deck(stub_deck([params], [stub(params, (0, 0), resistances)]), run_dir)
    values = [value for _, value in figures(run_dir)]
    assert values[2:] == pytest.approx([2, 2], rel=1e-6)
    assert values == pytest.approx(expected([(params, (0, 0), resistances)]), rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_cells_in_both_orders(run_dir, order):
    cells = [(mirror("stub_a", 2, "VDD", lv=True, vout_min_v=0.4), (0.01, 0.0), (3e6, 8e6)),
             (mirror("stub_b", 3, "VSS", vout_min_v=0.6), (0.0, 0.0, -0.03), (9e6, 1.5e6, 7e6))]
    if order:
        cells.reverse()
    resolved = [params for params, _, _ in cells]
    run_deck(stub_deck(resolved, [stub(*cell) for cell in cells]), run_dir)
    values = [value for _, value in figures(run_dir)]
    # stub_b OUT3 at both points: -3 % plus 0.7 or 1.1 V over 7 Mohm against 100 uA
    assert values == pytest.approx([2.9, 3 - 1.1 / 7e6 / 1e-4 * 100, 1.5, 1.5], rel=1e-6)
    assert values == pytest.approx(expected(cells), rel=1e-6)


# OUTPUT RESISTANCE
def test_resistance_of_a_known_resistor(run_dir):
    r_out_ohm = 4.7e6
    params = mirror("stub", 1, "VDD", lv=True, vout_min_v=0.55)
    run_deck(stub_deck([params], [stub(params, [0], [r_out_ohm])]), run_dir)
    v_low, v_high = 0.55 + LOW_ALLOWANCE_V, VDD_V - SUPPLY_GAP_V
    assert figures(run_dir) == [
        ("cascode_error_pct", pytest.approx(v_low / r_out_ohm / (ID_REF_A * RATIO) * 100, rel=1e-6)),
        ("cascode_error_high_pct", pytest.approx(v_high / r_out_ohm / (ID_REF_A * RATIO) * 100, rel=1e-6)),
        ("cascode_rout_mohm", pytest.approx(4.7, rel=1e-6)),
        ("cascode_rout_high_mohm", pytest.approx(4.7, rel=1e-6))]


def test_ideal_output_stops_the_run(run_dir):
    params = mirror("stub", 2)
    with pytest.raises(SimulationError):
        run_deck(stub_deck([params], [stub(params, (0, 0))]), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(r"^ERROR: stub OUT1 output conductance at vout_low is not positive$", log, re.M)
    assert [name for name, _ in figures(run_dir)] == NAMES[:2]


# NOT A NUMBER
# ngspice rejects a NaN source value, so the reading is replaced by a NaN vector made after the analysis.
@pytest.mark.parametrize("reading, analysis, says, printed", [
    ("i(VHOLD_1_LOW_OUT1) /", "op", "OUT1 current error at vout_low", 0),
    ("i(VHOLD_1_HIGH_OUT2) /", "op", "OUT2 current error at vout_high", 1),
    ("-real(i(VHOLD_1_LOW_OUT2))", "ac lin 1 1 1", "OUT2 output conductance at vout_low", 2),
    ("-real(i(VHOLD_1_HIGH_OUT1))", "ac lin 1 1 1", "OUT1 output conductance at vout_high", 3),
])
def test_nan_stops_the_run(run_dir, reading, analysis, says, printed):
    params = mirror("stub", 2)
    text = stub_deck([params], [stub(params, (0.005, 0.02), (1e7, 1e7))])
    assert text.count(reading) == 1
    text = text.replace(reading, "nan_value" + (" /" if reading.endswith("/") else ""))
    text = text.replace(f"\n{analysis}\n", f"\n{analysis}\nlet nan_value = {NAN}\n")
    with pytest.raises(SimulationError):
        run_deck(text, run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: stub {says} is not a number$", log, re.M)
    assert [name for name, _ in figures(run_dir)] == NAMES[:printed]


def test_missing_cell(run_dir):
    with pytest.raises(SimulationError):
        run_deck(stub_deck([mirror("stub", 2)], []), run_dir)


# RENDERED DECK
def test_bench_needs_a_cascode_mirror():
    with pytest.raises(ValueError, match="no cascode mirror"):
        deck([{"cell": "hbt_pair_nx1", "kind": "hbt_pair", "ports": ["C1", "C2", "B1", "B2", "E", "VSS"]}])


def test_rendered_deck():
    text = deck(RESOLVED)
    lines = text.splitlines()
    assert NAME == "cascode_mirror"
    assert lines[0] == "Cascoded mirror bench"
    assert lines[1] == "* generated by python -m ovate_cells.benches from tests/cases/primitives"
    assert "set num_threads=1" in lines
    assert not re.search(r"\bm\s*=", text, re.I)
    assert not re.search(r"^\.(lib|include|subckt)", text, re.M | re.I)
    assert f".param supply_gap = {SUPPLY_GAP_V:g}" in lines
    assert len(re.findall(rf"(?<![\w.]){re.escape(f'{SUPPLY_GAP_V:g}')}(?![\w.])", text)) == 1
    for index, params in enumerate(RESOLVED, 1):
        assert f".param vout_low_{index} = {params['vout_min_v'] + LOW_ALLOWANCE_V:.3f}" in lines
    for name in NAMES:
        assert lines.count(f"print {name}") == 1


# CASES
def test_cases_cover_both_biases_and_polarities():
    assert {(params["bias"], params["model"]) for params in RESOLVED} >= {
        ("lv_branch", "sg13_lv_pmos"), ("lv_branch", "sg13_lv_nmos"), ("stacked_diode", "sg13_lv_nmos")}


@pytest.mark.parametrize("cell, row", [("cascode_mirror_itot", ("sg13_lv_pmos", 153, 3.2, 40)),
                                       ("cascode_mirror_ix", ("sg13_lv_nmos", 96.5, 10, 40))])
def test_vco_rows(cell, row):
    params = BY_NAME[cell]
    model, id_ua, l_um, ic = row
    assert (params["model"], params["section"], params["temp_c"], params["l_um"]) == (model, "mos_ss", -40, l_um)
    assert params["id_out_a"] == pytest.approx(id_ua * 1e-6, rel=1e-9)
    assert params["ic"] == pytest.approx(ic, rel=0.01)
    assert params["ports"] == ["IREF", "ICASC", "OUT1", "OUT2", "VDD" if model.endswith("pmos") else "VSS"]


def test_width_from_sizing():
    params = resolve(dict(ITOT))
    unit = size_mos(153e-6 / 2, 3.2, 40, model="sg13_lv_pmos", section="mos_ss", temp_c=-40)
    assert params["w_unit_um"] * 2 == pytest.approx(153e-6 * 3.2 / (unit.i0_a * 40), rel=0.01)
    cascode = size_mos(153e-6 / 2, 0.5, 3, model="sg13_lv_pmos", section="mos_ss", temp_c=-40)
    assert params["w_cascode_um"] == pytest.approx(153e-6 / 2 * 0.5 / (cascode.i0_a * 3), rel=0.01)


def test_bias_diode_against_strong_inversion():
    # sqrt(IC_bias) = sqrt(IC_cascode) + VDSAT / (2 UT) in strong inversion, where the EKV form reads
    # a few per cent lower at IC near 100
    params = resolve(dict(ITOT))
    ut = thermal_voltage(-40)
    hand = (math.sqrt(params["ic_cascode"]) + vdsat(params["ic"], -40) / (2 * ut)) ** 2
    assert hand == pytest.approx(91.7, rel=0.01)
    assert params["ic_bias"] == pytest.approx(hand, rel=0.06)
    assert params["vds_unit_v"] == pytest.approx(0.315, abs=0.001)


def test_lowest_output_is_the_largest_estimate():
    unit = size_mos(10e-6, 2, 2)
    cascode = size_mos(10e-6, 1, 2)
    each = []
    for section, temp_c in (("mos_tt", 27.0), *cascode_params.CORNERS):
        mirror_unit, upper = redraw(unit, temp_c, section), redraw(cascode, temp_c, section)
        each.append(cascode_params.gate_source_estimate(mirror_unit) + upper.vdsat_v)
    assert len(set(round(value, 3) for value in each)) > 1
    assert cascode_params.lowest_output(unit, cascode) == round(max(each), 3)
    original = cascode_params.CORNERS
    try:
        cascode_params.CORNERS = tuple(reversed(original))
        assert cascode_params.lowest_output(unit, cascode) == round(max(each), 3)
    finally:
        cascode_params.CORNERS = original


# CASES THE CELL REFUSES
@pytest.mark.parametrize("change, says", [
    ({"outputs": 0}, "outputs = 0"),
    ({"units_out": 3}, "units_out = 3 must be an even"),
    ({"units_ref": 1}, "units_ref = 1 must be an even"),
    ({"units_out": 0}, "units_out = 0"),
    ({"l_um": round(L_MIN_UM - 0.01, 6)}, "l_um: L = 0.12 um is under 0.13 um"),
    ({"l_cascode_um": round(L_MIN_UM - 0.01, 6)}, "l_cascode_um: L = 0.12 um is under 0.13 um"),
    ({"l_um": round(L_MAX_UM + 0.01, 6)}, "l_um: L = 10.01 um is over 10 um"),
    ({"l_cascode_um": 0.505}, "l_cascode_um: L = 0.505 um is not a multiple of 10 nm"),
    ({"ic": 100.5, "id_out_ua": 200, "l_um": 10}, "mirror unit (id_out_ua, l_um, ic) cannot be sized: IC = 100.5"),
    ({"ic_cascode": 0.0099}, "cascode unit (id_out_ua, l_cascode_um, ic_cascode) cannot be sized: IC = 0.0099"),
    ({"temp_c": -40.5}, "temp_c = -40.5 must be a temperature from -40 to 85 C"),
    ({"temp_c": 85.5}, "temp_c = 85.5"),
    ({"temp_c": True}, "temp_c = True"),
    ({"model": "nokit"}, "model = 'nokit' must be one of sg13_lv_nmos, sg13_lv_pmos"),
    ({"section": "nokit"}, "section = 'nokit' must be one of mos_tt"),
    ({"bias": "nokit"}, "bias = 'nokit' must be one of stacked_diode, lv_branch"),
    ({"id_bias_ua": 10}, "id_bias_ua sets the lv_branch bias current"),
    ({"w_um": 3.0}, "unknown keys w_um"),
    ({"dummies_per_end": 0}, "dummies_per_end = 0"),
    ({"max_finger_um": 0.29}, "finger width = 0.29 um is under 0.3 um"),
    ({"id_out_ua": -20}, "id_out_ua = -20 must be a positive number"),
])
def test_case_refused(change, says):
    with pytest.raises(CaseError) as error:
        resolve({**SMALL, **change})
    assert says in str(error.value)


@pytest.mark.parametrize("change", [{"outputs": 1}, {"units_out": 2, "units_ref": 2}, {"l_um": L_MIN_UM},
                                    {"l_cascode_um": L_MAX_UM}, {"temp_c": -40}, {"temp_c": 85},
                                    {"ic": 100, "id_out_ua": 200, "l_um": 10}])
def test_case_at_the_limit(change):
    assert resolve({**SMALL, **change})["cell"] == "small"


@pytest.mark.parametrize("ic_cascode, fits", [(4.9, True), (5.4, False)])
def test_bias_diode_ic_limit(ic_cascode, fits):
    # IC_bias = 100 at v(IC_cascode) = 20.0 - 0.3152 / 0.020088, that is IC_cascode = 5.13
    case = {**ITOT, "ic_cascode": ic_cascode}
    if fits:
        assert resolve(case)["ic_bias"] <= 100
    else:
        with pytest.raises(CaseError, match="lv_branch needs its diode at IC 10[0-9], over the sizing limit"):
            resolve(case)


def test_missing_key():
    case = dict(SMALL)
    del case["l_cascode_um"]
    with pytest.raises(CaseError, match="lacks l_cascode_um"):
        resolve(case)


@pytest.mark.parametrize("text, says", [
    ("[[cascode_mirror]\nname = \n", "not valid TOML"),
    ("[cascode_mirror]\nname = \"x\"\n", "must be an array of tables"),
    ("[[cascode_mirror]]\nname = \"x\"\nbias = \"lv_branch\"\n", "case 'x' (cascode_mirror 1): lacks"),
])
def test_garbled_case_file(tmp_path, text, says):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=re.escape(says)):
        load_cases(path)


# SCHEMATICS
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return hdl21_netlists(RESOLVED, tmp_path_factory.mktemp("cascode_mirror"))


def instances(text):
    """Instance name and its four terminals, from the Hdl21 netlist's continuation lines."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        if line.startswith("xM"):
            found[line[1:]] = (lines[index + 1].lstrip("+").split(), lines[index + 2].lstrip("+").strip())
    return found


@pytest.mark.parametrize("cell", sorted(BY_NAME))
def test_schematic_devices(netlists, cell):
    params = BY_NAME[cell]
    found = instances(netlists[cell])
    rail = params["rail"]
    units = sum(params["units"].values())
    lv = params["bias"] == "lv_branch"
    assert len(found) == 2 * units + 4 * params["dummies_per_end"] + lv
    assert all(model == params["model"] for _, model in found.values())
    assert f"+ {' '.join(params['ports'])} " in netlists[cell]
    for k in range(1, 4 * params["dummies_per_end"] + 1):
        assert found[f"MDUMMY_{k}"][0] == [rail] * 4
    gate = "IREF" if lv else "MID_IREF"
    cascode_gate = "ICASC" if lv else "IREF"
    for drain, count in params["units"].items():
        for k in range(1, count + 1):
            assert found[f"MMID_{drain}_{k}"][0] == [f"MID_{drain}", gate, rail, rail]
            assert found[f"M{drain}_{k}"][0] == [drain, cascode_gate, f"MID_{drain}", rail]
    if lv:
        assert found["MICASC_1"][0] == ["ICASC", "ICASC", rail, rail]
    assert not re.search(r"m='(?!1')", netlists[cell])


# BENCH ON THE SCHEMATICS
def run_bench(netlists, resolved, run_dir, extra=""):
    text = schematic_deck(deck(resolved), [netlists[params["cell"]] for params in resolved], vdd=VDD_V, temp=27)
    run_deck(text.replace("\nop\n", f"\nop\n{extra}"), run_dir)
    return dict(figures(run_dir))


def test_bench_at_tt_is_the_worst_cell(netlists, tmp_path):
    together = run_bench(netlists, RESOLVED, tmp_path / "all")
    alone = [run_bench(netlists, [params], tmp_path / params["cell"]) for params in RESOLVED]
    assert list(together) == NAMES
    assert all(math.isfinite(value) and value > 0 for value in together.values())
    for name in NAMES:
        pick = min if "rout" in name else max
        assert together[name] == pytest.approx(pick(values[name] for values in alone), rel=1e-4)


def hand_rout_mohm(params):
    """(gm + gmb) ro ro of one output at tt, 27 C, from the sizing module."""
    per_output = params["id_out_a"]
    per_unit = per_output / params["units"]["OUT1"]
    corner = {"model": params["model"], "section": params["section"], "temp_c": params["temp_c"]}
    unit = redraw(size_mos(per_unit, params["l_um"], params["ic"], **corner), 27.0, "mos_tt")
    cascode = redraw(size_mos(per_unit, params["l_cascode_um"], params["ic_cascode"], **corner), 27.0, "mos_tt")
    gms = cascode.n * cascode.gm_over_id * per_output
    return gms * (cascode.va_v / per_output) * (unit.va_v / per_output) / 1e6


# The table's VA is taken at |VDS| = 0.6 V and held at its IC 30 value above IC 30. The mirror units here run
# at 0.3 to 0.45 V, where ngspice gives the Itot unit a VA of 11 V against the table's 31 V, so a cell may read
# up to about 3 times under the hand value and not much over it.
@pytest.mark.parametrize("cell", sorted(BY_NAME))
def test_output_resistance_against_sizing(netlists, run_dir, cell):
    params = BY_NAME[cell]
    values = run_bench(netlists, [params], run_dir)
    assert 1 / 5 < values["cascode_rout_high_mohm"] / hand_rout_mohm(params) < 1.5


def test_output_resistance_against_operating_point(netlists, run_dir):
    params = BY_NAME["cascode_mirror_itot"]
    device = "@n.x1_high.xm{}_1.nsg13_lv_pmos[{}]"
    names = [("out1", "gm"), ("out1", "gmb"), ("out1", "gds"), ("mid_out1", "gds")]
    extra = "".join(f"print {device.format(*name)}\n" for name in names)
    values = run_bench(netlists, [params], run_dir, extra)
    log = (run_dir / "ngspice.log").read_text()
    gm, gmb, gds_c, gds_m = (float(re.search(rf"^{re.escape(device.format(*name))} = (\S+)$", log, re.M).group(1))
                             for name in names)
    units = params["units"]["OUT1"]
    hand_mohm = (gm + gmb + gds_c + gds_m) / (gds_c * gds_m) / units / 1e6
    assert values["cascode_rout_high_mohm"] == pytest.approx(hand_mohm, rel=0.05)


def test_lv_branch_holds_units_just_above_vdsat(netlists, run_dir):
    # at the sizing point (ss, -40 C, 1.08 V) the mirror unit's |VDS| lies within 150 mV above the model's VDSAT
    resolved = [BY_NAME["cascode_mirror_itot"], BY_NAME["cascode_mirror_ix"]]
    probes = [("1", "pmos", "1.08 - v(x1_high.mid_out1)"), ("2", "nmos", "v(x2_high.mid_out1)")]
    extra = "".join(f"let vds_{m} = {expression}\nprint vds_{m} @n.x{m}_high.xmmid_out1_1.nsg13_lv_{kind}[vdss]\n"
                    for m, kind, expression in probes)
    text = schematic_deck(deck(resolved), [netlists[params["cell"]] for params in resolved], vdd=1.08, temp=-40,
                          sections={"mos": "mos_ss"})
    run_deck(text.replace("\nop\n", f"\nop\n{extra}"), run_dir)
    log = (run_dir / "ngspice.log").read_text()
    for m, kind, _ in probes:
        vds = float(re.search(rf"^vds_{m} = (\S+)$", log, re.M).group(1))
        saturation = float(re.search(rf"^@n\.x{m}_high\.xmmid_out1_1\.nsg13_lv_{kind}\[vdss\] = (\S+)$", log,
                                     re.M).group(1))
        assert 0 < vds - saturation < 0.15


@pytest.mark.parametrize("cell", sorted(BY_NAME))
def test_cascode_saturated_at_the_low_point(netlists, run_dir, cell):
    params = BY_NAME[cell]
    kind = params["model"].split("_")[-1]
    expression = ("v(x1_low.mid_out1) - v(out1_1_low)" if kind == "pmos"
                  else "v(out1_1_low) - v(x1_low.mid_out1)")
    extra = f"let vds_cascode = {expression}\nprint vds_cascode @n.x1_low.xmout1_1.nsg13_lv_{kind}[vdss]\n"
    run_bench(netlists, [params], run_dir, extra)
    log = (run_dir / "ngspice.log").read_text()
    vds = float(re.search(r"^vds_cascode = (\S+)$", log, re.M).group(1))
    saturation = float(re.search(r"\[vdss\] = (\S+)$", log, re.M).group(1))
    assert saturation < vds < saturation + 0.25

import math
import shutil

import pytest

from ovate_cells.sizing import SimulationError, size_mos
from ovate_cells.sizing.exploration import IC_POINTS, TARGETS, best_length, explore, figures, report
from ovate_cells.kit import KitError, ngspice_models
from ovate_cells.sizing.oxide import oxide_capacitance
from ovate_cells.sizing import monte_carlo, operating_point


# EXPLORATION
def _met(**spans):
    met = {target.name: [] for target in TARGETS}
    met["all"] = []
    met.update(spans)
    return met


@pytest.mark.parametrize("target, inside, outside", [
    ("gain", 40.01, 40.0), ("fti", 800.1e6, 800e6), ("mirror", 0.00999, 0.01), ("pair", 1.499e-3, 1.5e-3)])
def test_target_just_past_its_limit(target, inside, outside):
    rule = next(item for item in TARGETS if item.name == target)
    assert rule.met(inside) and not rule.met(outside)


@pytest.mark.parametrize("target", TARGETS, ids=lambda target: target.name)
def test_target_not_met_on_a_missing_figure(target):
    assert not target.met(math.nan)


def test_best_length_in_both_orders():
    short = _met(fti=[1.0, 10.0], pair=[1.0])
    long = _met(gain=[0.1, 1.0, 10.0], mirror=[0.1, 1.0, 10.0], pair=[0.1, 1.0])
    assert best_length({0.5: short, 5.0: long}) == 5.0
    assert best_length({5.0: long, 0.5: short}) == 5.0


def test_best_length_prefers_the_wider_span_then_the_shorter_length():
    narrow = _met(gain=[1.0], mirror=[1.0])
    wide = _met(gain=[0.1, 1.0], mirror=[0.1, 1.0])
    assert best_length({1.0: narrow, 2.0: wide}) == 2.0
    assert best_length({2.0: wide, 1.0: narrow}) == 2.0
    assert best_length({3.0: wide, 2.0: wide}) == 2.0


def test_best_length_of_nothing():
    with pytest.raises(ValueError):
        best_length({})


def test_figures_by_hand():
    # W from the sizing, and the mirror from the threshold term alone, which dominates at IC 1
    values = figures(2.0, 1.0)
    size = size_mos(100e-6, 2.0, 1.0)
    assert values["w_um"] == pytest.approx(size.w_um, rel=0.02)
    by_hand = math.sqrt(2) * size.gm_over_id * 3.9e-3 / math.sqrt(values["w_um"] * 2.0)
    assert values["mirror"] == pytest.approx(by_hand, rel=0.10)
    assert values["pair"] == pytest.approx(by_hand / size.gm_over_id, rel=0.10)


def test_exploration_shows_the_trade():
    results = explore(lengths=(0.13, 10.0), ics=(0.1, 30.0))
    assert results[0.13]["fti"] and not results[0.13]["gain"]
    assert results[10.0]["gain"] and not results[10.0]["fti"]


def test_gain_and_bandwidth_not_judged_above_the_extraction():
    judged, held = figures(5.0, 30.0), figures(5.0, 31.6)
    assert judged["gain"] > 40 and judged["fti"] > 0
    assert math.isnan(held["gain"]) and math.isnan(held["fti"])
    assert held["mirror"] > 0 and held["pair"] > 0 and held["fti_paper"] > 0
    assert 30.0 in IC_POINTS and 0.3 in IC_POINTS


def test_report_prints_the_paper_column():
    results = explore(lengths=(0.5, 1.0), ics=(0.1, 3.0, 10.0))
    assert results[1.0]["fti"] == [3.0, 10.0] and results[1.0]["fti_paper"] == [10.0]
    lines = report(results).splitlines()
    assert lines[1].endswith("fti (paper)")
    assert lines[3].split()[-7:] == ["none", "0.1", "to", "0.1", "10", "to", "10"]


def test_report_prints_the_ekv_gain_beside_the_table_gain():
    # at L = 1 um and IC 0.178 the EKV gm/ID reads the gain 39.87 V/V, the table 40.33 V/V and PSP 40.01 V/V
    ic = 10 ** -0.75
    results = explore(lengths=(1.0,), ics=(0.1, ic))
    assert results[1.0]["gain"] == [0.1, ic] and results[1.0]["gain_ekv"] == [0.1]
    lines = report(results).splitlines()
    assert lines[1].split()[-4:] == ["gain", "(EKV)", "fti", "(paper)"]
    assert lines[2].split()[1:4] == ["0.1", "to", "0.178"]
    assert lines[2].split()[-4:] == ["0.1", "to", "0.1", "none"]


# The verdicts that moved with the model's capacitance, the eight VA points, the centred gds and the table's
# gm/ID, held to an operating point of the same 100 uA device on its drawn fingers.
VERDICT_CASES = [("gain", 1.0, 0.3, False), ("gain", 5.0, 30.0, True), ("fti", 1.0, 3.0, True),
                 ("fti", 0.5, 0.1, True), ("gain", 1.0, 0.2, False), ("gain", 2.0, 10.0, False),
                 ("gain", 3.0, 30.0, False), ("fti", 0.3, 10 ** -1.6, True), ("gain", 0.75, 10 ** -1.65, True),
                 ("gain", 1.0, 10 ** -0.75, True), ("gain", 2.0, 10 ** 0.9, True), ("gain", 2.0, 10 ** 0.95, True),
                 ("gain", 3.0, 10 ** 1.45, True)]

# Both sit within 0.01 V/V of the target, where VA between table points reads high and gm/ID is within 0.13 %.
VERDICT_MISSES = {
    ("gain", 0.75, 10 ** -1.6): "exploration 40.01 V/V against PSP 39.98 V/V (+0.08 %), VA +0.09 %",
    ("gain", 1.0, 10 ** -0.7): "exploration 40.00 V/V against PSP 39.71 V/V (+0.74 %), VA +0.85 %, gm/ID -0.12 %",
}
VERDICT_CASES += [pytest.param(name, l_um, ic, False, marks=pytest.mark.xfail(strict=True, reason=reason))
                  for (name, l_um, ic), reason in VERDICT_MISSES.items()]


@pytest.mark.parametrize("name, l_um, ic, met", VERDICT_CASES)
def test_verdict_against_ngspice(name, l_um, ic, met, run_dir):
    target = next(item for item in TARGETS if item.name == name)
    point = operating_point.simulate(size_mos(100e-6, l_um, ic), 0.6, run_dir)
    simulated = point.gm_s / point.gds_s if name == "gain" else point.fti_hz
    assert target.met(simulated) == met
    assert target.met(figures(l_um, ic)[name]) == met


# OXIDE FROM THE MODEL FILES
@pytest.fixture
def fake_models(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("sg13g2_moslv_parm.lib", "cornerMOSlv.lib"):
        shutil.copy(ngspice_models() / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def test_copied_models_read_alike(fake_models):
    assert oxide_capacitance("sg13_lv_pmos") == pytest.approx(3.9 * 8.8541878128e-12 / 1.9704e-9)


def test_missing_model_file(fake_models):
    (fake_models / "cornerMOSlv.lib").unlink()
    with pytest.raises(KitError, match="missing"):
        oxide_capacitance("sg13_lv_nmos")


def test_garbled_oxide(fake_models):
    path = fake_models / "sg13g2_moslv_parm.lib"
    path.write_text(path.read_text().replace("'2.2404e-09*sg13g2_lv_nmos_toxo'", "'2.2404e-09*toxo_x'"))
    with pytest.raises(KitError, match="toxo"):
        oxide_capacitance("sg13_lv_nmos")


def test_section_without_oxide_factor(fake_models):
    path = fake_models / "cornerMOSlv.lib"
    text = path.read_text()
    start = text.index(".LIB mos_ff")
    path.write_text(text[:start] + text[start:].replace("sg13g2_lv_nmos_toxo ", "sg13g2_lv_nmos_toxa ", 1))
    with pytest.raises(KitError, match="mos_ff"):
        oxide_capacitance("sg13_lv_nmos", "mos_ff")


# OUTPUT THAT CANNOT BE READ
def _fake_run(log):
    def run(deck, run_dir, *args, **kwargs):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "ngspice.log").write_text(log)
        return run_dir
    return run


def test_operating_point_without_values(run_dir, monkeypatch):
    monkeypatch.setattr(operating_point, "run_deck", _fake_run("v(g) = 0.4\n@n.xm1.nsg13_lv_nmos[ids] = 2e-5\n"))
    with pytest.raises(SimulationError, match="lacks"):
        operating_point.simulate(size_mos(20e-6, 1.0, 1.0), 0.6, run_dir)


def test_operating_point_off_its_current(run_dir, monkeypatch):
    values = {"ids": 1e-5, "gm": 1e-4, "gds": 1e-6, "vth": 0.3, "vdss": 0.1, "cgs": 1e-14, "cgb": 1e-15,
              "cgg": 1e-14, "cgsol": 1e-15, "cgdol": 1e-15, "cjd": 1e-15}
    log = "v(g) = 0.4\n" + "".join(f"@n.xm1.nsg13_lv_nmos[{key}] = {value}\n" for key, value in values.items())
    monkeypatch.setattr(operating_point, "run_deck", _fake_run(log))
    with pytest.raises(SimulationError, match="bias found"):
        operating_point.simulate(size_mos(20e-6, 1.0, 1.0), 0.6, run_dir)


def test_leakage_without_output(run_dir, monkeypatch):
    monkeypatch.setattr(operating_point, "run_deck", _fake_run("Note: no such vector\n"))
    with pytest.raises(SimulationError, match="i\\(VD\\)"):
        operating_point.leakage(size_mos(20e-6, 1.0, 1.0), 0.75, run_dir)


def test_monte_carlo_with_repeated_samples(run_dir, monkeypatch):
    def run(deck, folder, *args, **kwargs):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "mirror.txt").write_text("".join(f" {k} 1.001\n" for k in range(40)))
        return folder
    monkeypatch.setattr(monte_carlo, "run_deck", run)
    size = size_mos(20e-6, 1.0, 1.0)
    with pytest.raises(SimulationError, match="repeat"):
        monte_carlo.mirror_monte_carlo(size, size, run_dir)


def test_monte_carlo_of_unlike_devices(run_dir):
    with pytest.raises(SimulationError, match="share"):
        monte_carlo.mirror_monte_carlo(size_mos(20e-6, 1.0, 1.0), size_mos(20e-6, 1.0, 1.0, section="mos_ss"), run_dir)

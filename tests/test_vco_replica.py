import math
import re

import numpy as np
import pytest

from conftest import ROOT, edited_copy
from ovate_cells.benches import schematic_deck
from ovate_cells.sizing.core import SizingError
from ovate_cells.sizing.ngspice import run_deck
from ovate_cells.sizing.passives import rppd_length, rppd_resistance
from ovate_cells.vco import bench, core, study
from ovate_cells.vco.tails import TABLE

CASES = ROOT / "tests" / "cases" / "primitives"
LOOP_CASE = ROOT / "tests" / "cases" / "measure" / "two_pole_loop.sp"


def _edited(tmp_path, old, new):
    return edited_copy(TABLE, tmp_path, old, new)


# TABLE
def test_replica_devices_come_from_the_table():
    params = core.resolve()
    replica = params["replica"]
    assert set(replica["devices"]) == set(core.REPLICA_MOS)
    assert set(replica["lines"]) == set(core.LINES)
    assert replica["nx"] == 1
    # the bias reference is a whole fraction of the chain sink, in the sink's own fingers
    sink, reference = replica["devices"]["chain_sink"], replica["devices"]["bias_ref"]
    assert sink["w_um"] / sink["ng"] == pytest.approx(reference["w_um"] / reference["ng"])
    assert sink["ng"] == 4 * reference["ng"]


@pytest.mark.parametrize("old, new, words", [
    ("ota_pair,replica,sg13_lv_nmos,6,", "ota_pair,replica,sg13_lv_nmos,4,", "ota_pair must be 6"),
    ("replica,replica,npn13G2,3,", "replica,replica,npn13G2,2,", "replica must be 3"),
    ("offset_latch,latch,rppd,1,,12.72,,,,,vco_core", "offset_latch,latch,rppd,1,,12.72,,,,,rppd_ring",
     "offset_latch must be 1 x rppd drawn by vco_core"),
    ("chain_header,replica,sg13_lv_pmos,", "chain_header,replica,rppd,", "unparsed"),
])
def test_replica_rows_that_do_not_fit(tmp_path, old, new, words):
    with pytest.raises((core.CoreError, SizingError), match=re.escape(words)):
        core.resolve(_edited(tmp_path, old, new), CASES)


def test_replica_needs_every_row(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text("".join(line + "\n" for line in TABLE.read_text().splitlines()
                            if not line.startswith("collector_buffer")))
    with pytest.raises(core.CoreError, match="no collector_buffer row"):
        core.resolve(path, CASES)


# OFFSET RESISTORS
@pytest.mark.parametrize("ohm", [1650.0, 4900.0, 36000.0])
def test_rppd_length_inverts_the_resistance(ohm):
    length = rppd_length(0.5, ohm)
    # one layout grid step of 0.005 um at 0.5 um width is about 2.6 ohm
    assert rppd_resistance(0.5, length) == pytest.approx(ohm, abs=3.0)


def test_rppd_length_below_the_ends():
    with pytest.raises(SizingError, match="ends"):
        rppd_length(0.5, 139.0)
    assert rppd_length(0.5, 150.0) > 0


def test_with_offsets_redraws_one_line():
    params = core.resolve()
    moved = study.with_offsets(params, {"latch": 6000})
    assert rppd_resistance(0.5, moved["replica"]["lines"]["latch"]["offset"]["l_um"]) == pytest.approx(6000, abs=3)
    assert moved["replica"]["lines"]["main"] == params["replica"]["lines"]["main"]
    assert params["replica"]["lines"]["latch"]["offset"]["l_um"] != moved["replica"]["lines"]["latch"]["offset"]["l_um"]


# TAIL ERROR
@pytest.mark.parametrize("value, setting, expected", [
    (102.0, 100.0, 2.0), (98.0, 100.0, -2.0), (0.3, 0.0, None), (0.3, 0.9, None), (1.03, 1.01, 1.9802),
])
def test_error_pct(value, setting, expected):
    found = study.error_pct({"imain_ua": value, "imain_set_ua": setting}, "imain")
    assert found == expected if expected is None else found == pytest.approx(expected, rel=1e-4)


def test_error_pct_needs_both_figures():
    with pytest.raises(study.StudyError, match="imain_set_ua"):
        study.error_pct({"imain_ua": 100.0}, "imain")


def test_loop_figures_need_every_figure():
    text = "\n".join(f"{name} = 1" for name in study.LOOP_FIGURES)
    assert study.loop_figures(text)["pm_deg"] == 1
    with pytest.raises(study.StudyError, match="settle_ns"):
        study.loop_figures(text.replace("settle_ns = 1", ""))
    with pytest.raises(study.StudyError):
        study.loop_figures("")


# BENCH TEXT
def test_line_benches_break_the_line_and_probe_one_tail():
    params = core.resolve()
    for line, (port, role, _) in bench.LINES.items():
        text = bench.line_deck(params, line)
        assert re.search(rf"^X{line}_LINE vdd 0 enb nbias iref drive line ref .* line_{line}$", text, re.M)
        assert re.search(r"^VINJ line drive 0 AC 0$", text, re.M) and re.search(r"^IINJ 0 line 0 AC 0$", text, re.M)
        units = params["parts"][role]["units"]["OUT1"]
        assert len(re.findall(rf"^\.save @n\.x{line}_line\.xtails\.xmout1_\d+\.nsg13_lv_nmos\[ids\]$", text,
                              re.M)) == units


def test_core_bench_starts_each_line():
    text = bench.deck(core.resolve())
    for line in bench.LINES:
        assert f"v(xdut.line_{line})={bench.LINE_START_V:g}" in text
    assert ".ic" not in text


# LOOP-GAIN MEASURE
def _measure_block(text):
    start = text.index("* LOOP GAIN")
    end = text.index("alter @iinj[acmag] = 0")
    return text[start:end]


def _analytic_loop(gm=1e-3, r1=100e3, c1=10e-12, rd=1e3, cl=10e-12, rb=1e6):
    def gain(f):
        s = 2j * math.pi * f
        zl = rb / (1 + s * rb * cl)
        return gm * r1 / (1 + s * r1 * c1) * zl / (zl + rd)
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return ugf, 180 + math.degrees(np.angle(gain(ugf))), 20 * math.log10(abs(gain(1e3)))


def test_loop_gain_measure_against_the_analytic_loop(tmp_path):
    block = _measure_block(bench.line_deck(core.resolve(), "main"))
    deck = LOOP_CASE.read_text() + block + ".endc\n.end\n"
    run_deck(deck, tmp_path / "loop")
    log = (tmp_path / "loop" / "ngspice.log").read_text()
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    ugf, margin, t0_db = _analytic_loop()
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["t0_db"] == pytest.approx(t0_db, abs=0.1)
    # the case is a two-pole loop far from 90 degrees, so a lost pole or a flipped sign would show
    assert 30 < margin < 70


def test_loop_gain_measure_sees_a_positive_loop(tmp_path):
    # the same loop with its transconductor turned round feeds back in phase: the margin reads about 180 off
    block = _measure_block(bench.line_deck(core.resolve(), "main"))
    deck = LOOP_CASE.read_text().replace("G1 n1 0 line 0 {gm}", "G1 0 n1 line 0 {gm}") + block + ".endc\n.end\n"
    run_deck(deck, tmp_path / "loop")
    log = (tmp_path / "loop" / "ngspice.log").read_text()
    margin = float(re.search(r"^pm_deg = (\S+)", log, re.M).group(1))
    _, expected, _ = _analytic_loop()
    assert abs(margin - expected) == pytest.approx(180, abs=1.0)


def test_core_bench_saves_every_branch_it_averages():
    text = bench.deck(core.resolve())
    for branch in bench.branches():
        if branch["saved"]:
            assert re.search(rf"^\.save {re.escape(branch['saved'])}$", text, re.M), branch["name"]
            assert f"let i_{branch['name']} = {branch['probe']}" in text
    assert re.search(r"^let other_ua = supply_ua - ring_ua - ibuf_ua - bias_ua( - \w+_ua){9}$", text, re.M)

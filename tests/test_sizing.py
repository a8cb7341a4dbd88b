import csv
import math
import re

import numpy as np
import pytest

from ovate_cells.sizing import KitError, SimulationError, SizingError, check_finger, gm_over_id, size_mos, technology
from ovate_cells.sizing import early_voltage, gate_capacitance
from ovate_cells.sizing import extract as extraction
from ovate_cells.sizing.core import (EXTRACTED_IC, TABLE, gate_bulk_cap, gate_source_cap, read_table,
                                     transconductance_efficiency, vdsat)
from ovate_cells.sizing.extract import (GDS_RELTOL, GDS_STEP, SWEEP_FINGERS, SWEEP_START, SWEEP_STEP, SWEEP_STOP,
                                        SWEEP_VDS, extract, fit_i0_n, gate_capacitances, polarity, sweep_deck)
from ovate_cells.sizing.ngspice import read_wrdata, run_deck
from ovate_cells.sizing.operating_point import simulate
from ovate_cells.sizing.oxide import oxide_capacitance
from ovate_cells.sizing.physics import thermal_voltage


# LIMITS
@pytest.mark.parametrize("ic", [0.0, 0.0099, 100.1])
def test_ic_outside_range(ic):
    with pytest.raises(SizingError, match="IC"):
        size_mos(10e-6, 1.0, ic)


def test_ic_at_both_ends():
    assert size_mos(10e-6, 0.13, 0.01).ic == pytest.approx(0.01, rel=0.01)
    assert size_mos(2e-3, 1.0, 100.0).ic == pytest.approx(100.0, rel=0.01)


@pytest.mark.parametrize("l_um", [0.12, 10.01])
def test_length_outside_kit(l_um):
    with pytest.raises(SizingError, match="under 0.13|over 10"):
        size_mos(10e-6, l_um, 1.0)


def test_length_at_both_ends():
    assert size_mos(10e-6, 0.13, 1.0).l_um == 0.13
    assert size_mos(10e-6, 10.0, 1.0).l_um == 10.0


def test_length_off_grid():
    with pytest.raises(SizingError, match="10 nm"):
        size_mos(10e-6, 1.005, 1.0)


@pytest.mark.parametrize("width", [0.29, 0.305, 10.01])
def test_finger_outside_model_or_pcell(width):
    with pytest.raises(SizingError, match="PCell cannot draw|not valid"):
        check_finger(width)


def test_finger_at_both_ends():
    check_finger(0.30)
    check_finger(10.0)


def test_widest_finger_asked_for_is_too_wide():
    with pytest.raises(SizingError, match="not valid"):
        size_mos(10e-6, 1.0, 1.0, max_finger_um=10.01)


@pytest.mark.parametrize("id_ua", [1, 2, 5, 59])
def test_fingers_capped_at_the_narrowest(id_ua):
    size = size_mos(id_ua * 1e-6, 1.0, 1.0, max_finger_um=0.3)
    assert size.w_finger_um == pytest.approx(0.3)
    assert size.ic == pytest.approx(1.0, rel=0.15)
    assert abs(size.w_um - id_ua * 1e-6 * 1.0 / (size.i0_a * 1.0)) < 0.3


def test_sizing_below_smallest_finger():
    # 0.2 uA at IC = 10 and L = 0.13 um wants a width far under 0.3 um
    with pytest.raises(SizingError, match="under 0.3"):
        size_mos(0.2e-6, 0.13, 10.0)


@pytest.mark.parametrize("temp_c", [-40.1, 85.1])
def test_temperature_outside_extraction(temp_c):
    with pytest.raises(SizingError, match="temperature"):
        size_mos(10e-6, 1.0, 1.0, temp_c=temp_c)


def test_temperature_at_both_ends():
    cold = technology("sg13_lv_nmos", 1.0, temp_c=-40.0)
    hot = technology("sg13_lv_nmos", 1.0, temp_c=85.0)
    assert hot.ioff_a_sq > 10 * cold.ioff_a_sq


def test_current_not_positive():
    with pytest.raises(SizingError, match="positive"):
        size_mos(0.0, 1.0, 1.0)


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        size_mos(10e-6, 1.0, 1.0, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        run_deck("* empty\n.end\n", "unused", kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        oxide_capacitance("sg13_lv_nmos", kit="nokit")


def test_unknown_section():
    with pytest.raises(KitError, match="mos_xx"):
        technology("sg13_lv_nmos", 1.0, section="mos_xx")


def test_unknown_model():
    with pytest.raises(KitError, match="sg13_lv_xmos"):
        size_mos(10e-6, 1.0, 1.0, model="sg13_lv_xmos")


# TABLE
def _table_row(model, section, temp_c, l_um, w_finger_um):
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if [row[name] for name in ("model", "section", "temp_c", "l_um", "w_finger_um")] == [
                model, section, f"{temp_c:g}", f"{l_um:g}", f"{w_finger_um:g}"]:
            return row
    raise AssertionError("row not in table")


def test_table_holds_every_section_and_temperature():
    grids = read_table()
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for section in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
            for temp_c in (-40.0, 27.0, 85.0):
                assert (model, section, temp_c) in grids


def test_table_point_read_back():
    row = _table_row("sg13_lv_pmos", "mos_ff", 85, 3.0, 2.0)
    tech = technology("sg13_lv_pmos", 3.0, "mos_ff", 85.0, 2.0)
    assert tech.n == pytest.approx(float(row["n"]), rel=1e-6)
    assert tech.i0_a == pytest.approx(float(row["i0_ua"]) * 1e-6, rel=1e-6)
    for k, ic in enumerate(EXTRACTED_IC):
        assert transconductance_efficiency(ic, tech, 85.0) == pytest.approx(float(row[f"gm_id_ic{ic:g}_per_v"]),
                                                                            rel=1e-6)
        assert tech.va_v[k] == pytest.approx(float(row[f"va_ic{ic:g}_v"]), rel=1e-6)
        assert tech.cg_f_m2[k] == pytest.approx(float(row[f"cg_ic{ic:g}_ff_um2"]) * 1e-3, rel=1e-6)
    assert tech.ioff_a_sq == pytest.approx(float(row["ioff_pa_sq"]) * 1e-12, rel=1e-6)


def test_temperature_interpolation_lies_between():
    cold = technology("sg13_lv_nmos", 2.0, "mos_ss", -40.0).i0_a
    room = technology("sg13_lv_nmos", 2.0, "mos_ss", 27.0).i0_a
    between = technology("sg13_lv_nmos", 2.0, "mos_ss", -6.5).i0_a
    assert between == pytest.approx((cold + room) / 2, rel=1e-9)


def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        technology("sg13_lv_nmos", 1.0, table=tmp_path / "none.csv")


def _copy_table(tmp_path, edit):
    lines = TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_garbled_table(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace(lines[10].split(",")[5], "one", 1)
        return lines
    with pytest.raises(SizingError, match="unparsed"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, garble))


def test_table_with_a_row_missing(tmp_path):
    with pytest.raises(SizingError, match="full L by finger grid"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, lambda lines: lines[:10] + lines[11:]))


def test_table_without_a_column(tmp_path):
    def drop_leakage(lines):
        return [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in lines]
    with pytest.raises(SizingError, match="header"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, drop_leakage))


def _drop_column(name):
    def edit(lines):
        index = lines[2].split(",").index(name)
        return lines[:2] + [",".join(field for k, field in enumerate(line.split(",")) if k != index)
                            for line in lines[2:]]
    return edit


@pytest.mark.parametrize("name", ["gm_id_ic0.01_per_v", "gm_id_ic30_per_v", "va_ic30_v", "cg_ic0.01_ff_um2",
                                  "cg_ic30_ff_um2"])
def test_table_without_a_new_column(tmp_path, name):
    with pytest.raises(SizingError, match=f"header: {name} missing"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, _drop_column(name)))


def test_table_row_short_of_a_new_column(tmp_path):
    def shorten(lines):
        lines[10] = ",".join(lines[10].split(",")[:-2])
        return lines
    with pytest.raises(SizingError, match="row 9 has no cg_ic30_ff_um2"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, shorten))


@pytest.mark.parametrize("value", ["0", "-1.2"])
def test_table_with_a_capacitance_not_positive(tmp_path, value):
    def zero(lines):
        fields = lines[10].split(",")
        fields[lines[2].split(",").index("cg_ic1_ff_um2")] = value
        lines[10] = ",".join(fields)
        return lines
    with pytest.raises(SizingError, match="implausible value in row 9"):
        technology("sg13_lv_nmos", 1.0, table=_copy_table(tmp_path, zero))


# NGSPICE OUTPUT
def test_missing_output(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        read_wrdata(tmp_path / "sweep.txt", 1)


def test_garbled_output(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1e-9\n 0.1 nan-ish\n")
    with pytest.raises(SimulationError, match="unparsed"):
        read_wrdata(path, 1)


def test_truncated_output(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1e-9\n 0.1\n")
    with pytest.raises(SimulationError, match="fields"):
        read_wrdata(path, 1)


def test_failing_deck(run_dir):
    with pytest.raises(SimulationError, match="ngspice exited"):
        run_deck("* broken\nXM1 d g 0 0 no_such_model w=1u l=1u\n.control\nop\n.endc\n.end\n", run_dir)


# EXTRACTION
def _charge_based_sweep(n, i0, w_over_l, temp_c):
    # IC = q^2 + q and VGS - VT0 = n UT (2q + ln q), for which gm/ID = 1/(n UT (q + 1)) exactly
    ut = thermal_voltage(temp_c)
    q = np.logspace(-7, 1.3, 1200)
    return 0.3 + n * ut * (2 * q + np.log(q)), i0 * w_over_l * (q * q + q)


@pytest.mark.parametrize("n, i0", [(1.25, 0.7e-6), (1.45, 0.25e-6)])
def test_fit_on_synthetic_curve(n, i0):
    vgs, current = _charge_based_sweep(n, i0, 20.0, 27.0)
    fitted_i0, fitted_n = fit_i0_n(vgs, current, 20.0, 27.0)
    assert fitted_n == pytest.approx(n, rel=0.002)
    assert fitted_i0 == pytest.approx(i0, rel=0.02)


def test_fit_reads_the_slope_below_zero():
    # the curve is shifted so that q = 0.005 at VGS = 0, and a sweep from 0 V then reads n 0.5 % high
    vgs, current = _charge_based_sweep(1.3, 0.5e-6, 20.0, 85.0)
    vgs = vgs - np.interp(np.log(0.005 * 1.005), np.log(current / (0.5e-6 * 20.0)), vgs)
    start = np.searchsorted(vgs, -0.3)
    assert fit_i0_n(vgs[start:], current[start:], 20.0, 85.0)[1] == pytest.approx(1.3, rel=0.001)
    from_zero = np.searchsorted(vgs, 0.0)
    assert fit_i0_n(vgs[from_zero:], current[from_zero:], 20.0, 85.0)[1] > 1.3 * 1.004


def test_sweep_without_moderate_inversion():
    vgs = np.linspace(0, 0.2, 50)
    current = 1e-12 * np.exp(vgs / 0.035)
    with pytest.raises(SimulationError, match="moderate inversion"):
        fit_i0_n(vgs, current, 10.0, 27.0)


def test_sweep_with_zero_current():
    with pytest.raises(SimulationError, match="non-positive"):
        fit_i0_n(np.linspace(0, 1, 50), np.zeros(50), 10.0, 27.0)


# sweep files as the deck writes them, from the charge-based curve
SYNTHETIC_VA_V = 5.0
SYNTHETIC_CAP_F = 20e-15      # on the 2 x 10 um by 1 um sweep device, so 1 fF/um2


def _write_sweeps(folder, threshold=0.3, cgb_scale=0.0, early_v=SYNTHETIC_VA_V, bend=0.0, rows=None, low_rows=None,
                  high_rows=None, missing=None, garble=None, settled_off=None):
    ut = thermal_voltage(27.0)
    vgs = SWEEP_START + SWEEP_STEP * np.arange(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1)
    q = np.logspace(-10, 1.6, 5000)
    charge = np.exp(np.interp(vgs, threshold + 1.3 * ut * (2 * q + np.log(q)), np.log(q)))
    current = 0.7e-6 * 20.0 * (charge * charge + charge)
    middle = current.copy()
    if settled_off is not None:
        ic, error = settled_off
        point = np.argmin(abs(charge * charge + charge - ic))
        middle[point] *= 1 + error

    # ID (1 + dV/VA - bend dV^2) about SWEEP_VDS, whose slope at SWEEP_VDS is ID/VA for any bend
    def side(offset):
        return current * (1 + offset / early_v - bend * offset ** 2)
    cgs = np.full_like(vgs, SYNTHETIC_CAP_F)
    cgb = cgs * cgb_scale
    files = {"sweep.txt": [f" {v:.9e} {i:.9e} {v:.9e} {c:.9e} {v:.9e} {b:.9e}"
                           for v, i, c, b in zip(vgs, middle, cgs, cgb)][:rows],
             "sweep_low.txt": [f" {v:.9e} {i:.9e}" for v, i in zip(vgs, side(-GDS_STEP))][:low_rows],
             "sweep_high.txt": [f" {v:.9e} {i:.9e}" for v, i in zip(vgs, side(GDS_STEP))][:high_rows]}
    if garble is not None:
        name, line = garble
        files[name][line] = files[name][line].replace("e", "x", 1)
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in files.items():
        if name != missing:
            (folder / name).write_text("\n".join(lines) + "\n")


@pytest.fixture
def fake_sweeps(monkeypatch):
    """extract() on written sweep files; set the keyword arguments of _write_sweeps before the call."""
    options = {}

    def run(deck, run_dir, *args, **kwargs):
        _write_sweeps(run_dir, **options)
        return run_dir
    monkeypatch.setattr(extraction, "run_deck", run)
    return options


def test_extraction_of_written_sweeps(fake_sweeps, run_dir):
    row = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)
    assert float(row["n"]) == pytest.approx(1.3, rel=0.002)
    assert float(row["i0_ua"]) == pytest.approx(0.7, rel=0.02)
    for ic in EXTRACTED_IC:
        assert float(row[f"va_ic{ic:g}_v"]) == pytest.approx(SYNTHETIC_VA_V, rel=1e-3)
        assert float(row[f"cg_ic{ic:g}_ff_um2"]) == pytest.approx(1.0, rel=1e-3)


def test_gm_over_id_of_written_sweeps(fake_sweeps, run_dir):
    # the charge-based curve follows the EKV relation exactly, on the true I0 of 0.7 uA
    row = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)
    scale = float(row["i0_ua"]) / 0.7
    for ic in EXTRACTED_IC:
        assert float(row[f"gm_id_ic{ic:g}_per_v"]) == pytest.approx(gm_over_id(ic * scale, 1.3), rel=1e-3), f"IC {ic:g}"


def test_gm_over_id_passes_over_a_point_settled_off(fake_sweeps, run_dir):
    # 0.1 % on the sweep point above IC 0.1 moves the slope of the SWEEP_VDS sweep there by 0.8 %
    clean = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir / "clean", 10.0)
    fake_sweeps["settled_off"] = (0.105, 1e-3)
    settled = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir / "settled", 10.0)
    assert float(settled["gm_id_ic0.1_per_v"]) == pytest.approx(float(clean["gm_id_ic0.1_per_v"]), rel=1e-4)


@pytest.mark.parametrize("name", ["sweep.txt", "sweep_low.txt", "sweep_high.txt"])
def test_extraction_of_a_garbled_sweep(fake_sweeps, run_dir, name):
    fake_sweeps["garble"] = (name, 400)
    with pytest.raises(SimulationError, match=f"^{re.escape(name)}:401: unparsed line"):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


@pytest.mark.parametrize("name", ["sweep.txt", "sweep_low.txt", "sweep_high.txt"])
def test_extraction_of_a_missing_sweep(fake_sweeps, run_dir, name):
    fake_sweeps["missing"] = name
    with pytest.raises(SimulationError, match=f"ngspice wrote no {re.escape(name)}$"):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


@pytest.mark.parametrize("rows, low_rows, high_rows, message", [
    (12, 12, 12, "too few points"), (None, 700, None, "three sweeps .* differ in length"),
    (None, None, 700, "three sweeps .* differ in length"), (1, None, None, "holds 1 rows")])
def test_extraction_of_a_short_sweep(fake_sweeps, run_dir, rows, low_rows, high_rows, message):
    fake_sweeps.update(rows=rows, low_rows=low_rows, high_rows=high_rows)
    with pytest.raises(SimulationError, match=message):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


@pytest.mark.parametrize("threshold", [0.9, -0.2], ids=["top", "bottom"])
def test_extraction_of_a_sweep_short_of_an_ic_point(fake_sweeps, run_dir, threshold):
    # a threshold of 0.9 V ends the sweep near IC 18, one of -0.2 V starts it near IC 0.05
    fake_sweeps["threshold"] = threshold
    with pytest.raises(SimulationError, match="sweep covers IC .* not 0.01 to 30"):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


@pytest.mark.parametrize("cgb_scale", [-1.0, -1.5])
def test_extraction_of_a_capacitance_not_positive(fake_sweeps, run_dir, cgb_scale):
    fake_sweeps["cgb_scale"] = cgb_scale
    with pytest.raises(SimulationError, match="gate capacitance cgs \\+ cgb is not positive"):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


def test_extraction_of_a_falling_output_current(fake_sweeps, run_dir):
    fake_sweeps["early_v"] = -SYNTHETIC_VA_V
    with pytest.raises(SimulationError, match="output conductance is not positive"):
        extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)


# this bend makes a forward difference from SWEEP_VDS to 0.1 V above read VA 17 % high, or low with its sign turned
FORWARD_BEND = (1 - 1 / 1.17) / (0.1 * SYNTHETIC_VA_V)


@pytest.mark.parametrize("bend", [FORWARD_BEND, -FORWARD_BEND], ids=["falling", "rising"])
def test_extraction_takes_gds_at_the_middle_sweep(fake_sweeps, run_dir, bend):
    fake_sweeps["bend"] = bend
    row = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, 10.0)
    for ic in EXTRACTED_IC:
        assert float(row[f"va_ic{ic:g}_v"]) == pytest.approx(SYNTHETIC_VA_V, rel=1e-3)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_sweep_deck_tightens_only_the_side_sweeps(model):
    sign = polarity(model)
    lines = sweep_deck(model, "mos_tt", 27.0, 1.0, 10.0).splitlines()
    sweeps = [k for k, line in enumerate(lines) if line.startswith("dc VG ")]
    written = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    assert f"VD d 0 {sign * SWEEP_VDS}" in lines
    assert written == ["sweep.txt", "sweep_low.txt", "sweep_high.txt"]
    assert len(sweeps) == 3
    assert sweeps[0] < lines.index(f"option reltol={GDS_RELTOL:g}") < sweeps[1]
    assert lines[sweeps[1] - 1] == f"alter VD {sign * (SWEEP_VDS - GDS_STEP):g}"
    assert lines[sweeps[2] - 1] == f"alter VD {sign * (SWEEP_VDS + GDS_STEP):g}"


def _ic_sweep(low, high):
    ic = np.geomspace(low, high, 400)
    return ic * 0.7e-6 * 20.0, np.full(400, 20e-15)


def test_capacitance_at_both_ends_of_the_ic_points():
    current, cap = _ic_sweep(EXTRACTED_IC[0], EXTRACTED_IC[-1])
    values = gate_capacitances(current, cap, 0 * cap, 0.7e-6, 20.0, 20.0)
    assert values == pytest.approx([1.0] * len(EXTRACTED_IC))


@pytest.mark.parametrize("low, high", [(0.0101, 30.0), (0.01, 29.9)])
def test_capacitance_just_short_of_an_ic_point(low, high):
    current, cap = _ic_sweep(low, high)
    with pytest.raises(SimulationError, match="sweep covers IC"):
        gate_capacitances(current, cap, 0 * cap, 0.7e-6, 20.0, 20.0)


def test_capacitance_on_a_current_that_dips():
    current, cap = _ic_sweep(EXTRACTED_IC[0], EXTRACTED_IC[-1])
    current[200] = current[198]
    with pytest.raises(SimulationError, match="does not rise"):
        gate_capacitances(current, cap, 0 * cap, 0.7e-6, 20.0, 20.0)


def test_extraction_command_on_a_missing_table(tmp_path, capsys):
    missing = tmp_path / "none.csv"
    with pytest.raises(SystemExit) as stop:
        extraction.main(["--summary", "1", "--table", str(missing)])
    assert stop.value.code == 2
    assert capsys.readouterr().err.startswith(f"ERROR: [Errno 2] No such file or directory: '{missing}'")


# RELATIONS
def test_width_follows_inversion_coefficient():
    low = size_mos(50e-6, 1.0, 1.0)
    high = size_mos(50e-6, 1.0, 4.0)
    assert low.w_um / high.w_um == pytest.approx(4.0, rel=0.05)
    assert low.ic == pytest.approx(1.0, rel=0.01)


def test_fingers_split_on_grid():
    size = size_mos(190e-6, 1.5, 2.0, max_finger_um=10.0)
    assert size.w_finger_um <= 10.0
    assert abs(size.w_finger_um * 100 - round(size.w_finger_um * 100)) < 1e-6
    assert size.ic == pytest.approx(2.0, rel=0.01)


def test_finger_width_moves_i0():
    narrow = technology("sg13_lv_nmos", 1.0, w_finger_um=0.3).i0_a
    wide = technology("sg13_lv_nmos", 1.0, w_finger_um=10.0).i0_a
    assert wide / narrow > 1.05


def test_gm_over_id_limits():
    ut = thermal_voltage(27.0)
    assert gm_over_id(1e-4, 1.0) == pytest.approx(1 / ut, rel=1e-3)
    assert gm_over_id(100.0, 1.0) == pytest.approx(1 / (ut * math.sqrt(100.0)), rel=0.06)


def test_vdsat_limits():
    ut = thermal_voltage(27.0)
    assert vdsat(1e-4) == pytest.approx(4 * ut, rel=1e-3)
    assert vdsat(100.0) == pytest.approx(2 * ut * 10 + 3 * ut, rel=0.01)


def test_gate_capacitance_limits():
    assert gate_source_cap(1e-6) == pytest.approx(0.0, abs=1e-5)
    assert gate_source_cap(1.0) == pytest.approx(1 / 3, rel=0.01)
    assert gate_source_cap(1e6) == pytest.approx(2 / 3, rel=0.01)
    assert gate_bulk_cap(1e-6, 1.25) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("relation, column", [(early_voltage, "va_v"), (gate_capacitance, "cg_f_m2")])
def test_table_values_along_ic(relation, column):
    tech = technology("sg13_lv_nmos", 1.0)
    values = getattr(tech, column)
    for ic, value in zip(EXTRACTED_IC, values):
        assert relation(ic, tech) == pytest.approx(value, rel=1e-9)
    between = relation(math.sqrt(0.3 * 1.0), tech)
    assert between == pytest.approx(math.sqrt(values[3] * values[4]), rel=1e-9)


@pytest.mark.parametrize("relation, column", [(early_voltage, "va_v"), (gate_capacitance, "cg_f_m2")])
def test_table_values_held_above_the_top_point(relation, column):
    tech = technology("sg13_lv_nmos", 1.0)
    top = getattr(tech, column)[-1]
    assert relation(30.01, tech) == pytest.approx(top, rel=1e-12)
    assert relation(100.0, tech) == pytest.approx(top, rel=1e-12)


def test_gm_over_id_along_ic():
    tech = technology("sg13_lv_pmos", 1.0)
    ratios = tech.gm_over_id_ratio
    for ic, ratio in zip(EXTRACTED_IC, ratios):
        assert transconductance_efficiency(ic, tech) == pytest.approx(ratio * gm_over_id(ic, tech.n), rel=1e-9)
    between = math.sqrt(0.3 * 1.0)
    assert transconductance_efficiency(between, tech) == pytest.approx(
        math.sqrt(ratios[3] * ratios[4]) * gm_over_id(between, tech.n), rel=1e-9)
    assert transconductance_efficiency(100.0, tech) == pytest.approx(ratios[-1] * gm_over_id(100.0, tech.n), rel=1e-12)


@pytest.mark.parametrize("ic", [0.0099, 100.1])
def test_gm_over_id_past_the_ic_range(ic):
    # a drawn IC rounds past the range that size_mos accepts, and gm/ID must still read there
    tech = technology("sg13_lv_nmos", 10.0)
    held = tech.gm_over_id_ratio[0 if ic < 1 else -1]
    assert transconductance_efficiency(ic, tech) == pytest.approx(held * gm_over_id(ic, tech.n), rel=1e-12)


def test_drawn_ic_past_the_top():
    size = size_mos(50e-6, 10.0, 100.0)
    assert size.ic > 100.0
    assert size.gm_over_id == pytest.approx(transconductance_efficiency(size.ic, size.tech), rel=1e-12)


@pytest.mark.parametrize("ic", [0.0, -1.0])
def test_gm_over_id_of_no_current(ic):
    with pytest.raises(SizingError, match="must be positive"):
        transconductance_efficiency(ic, technology("sg13_lv_nmos", 1.0))


@pytest.mark.parametrize("relation", [early_voltage, gate_capacitance])
@pytest.mark.parametrize("ic", [0.0099, 100.1])
def test_table_values_outside_the_ic_range(relation, ic):
    with pytest.raises(SizingError, match=f"IC = {ic} is outside 0.01 to 100"):
        relation(ic, technology("sg13_lv_nmos", 1.0))


def test_bandwidth_does_not_depend_on_width():
    narrow = size_mos(20e-6, 1.0, 1.0, max_finger_um=5.0)
    wide = size_mos(80e-6, 1.0, 1.0, max_finger_um=5.0)
    assert (narrow.ng, narrow.w_finger_um) != (wide.ng, wide.w_finger_um)
    assert narrow.fti_hz == pytest.approx(wide.fti_hz, rel=0.01)


def test_oxide_capacitance_from_model_card():
    # 3.9 eps0 / 2.2404 nm at mos_tt, and the slow section's 4 % thicker oxide
    assert oxide_capacitance("sg13_lv_nmos") == pytest.approx(15.41e-3, rel=0.002)
    assert oxide_capacitance("sg13_lv_nmos", "mos_tt") / oxide_capacitance("sg13_lv_nmos", "mos_ss") == pytest.approx(1.04)


# SECOND SIMULATION
def test_table_matches_fresh_extraction(run_dir):
    row = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir, w_finger_um=2.0)
    tech = technology("sg13_lv_nmos", 1.0, w_finger_um=2.0)
    assert float(row["i0_ua"]) * 1e-6 == pytest.approx(tech.i0_a, rel=0.01)
    assert float(row["n"]) == pytest.approx(tech.n, rel=0.01)
    for k, ic in enumerate(EXTRACTED_IC):
        assert float(row[f"gm_id_ic{ic:g}_per_v"]) == pytest.approx(transconductance_efficiency(ic, tech), rel=0.01)
        assert float(row[f"va_ic{ic:g}_v"]) == pytest.approx(tech.va_v[k], rel=0.01)
        assert float(row[f"cg_ic{ic:g}_ff_um2"]) * 1e-3 == pytest.approx(tech.cg_f_m2[k], rel=0.01)


def _model_early_voltages(run_dir, model, section, temp_c, l_um, w_finger_um, i0):
    """ID / gds along the sweep at SWEEP_VDS, with gds the model's own, at each IC of EXTRACTED_IC."""
    sign = polarity(model)
    gds = f"@n.xm1.n{model}[gds]"
    deck = f"""* {model} gds along the sweep
.lib cornerMOSlv.lib {section}
XM1 d g 0 0 {model} w={SWEEP_FINGERS * w_finger_um:.4f}u l={l_um}u ng={SWEEP_FINGERS}
VD d 0 {sign * SWEEP_VDS}
VG g 0 0
.option temp={temp_c} tnom=27
.control
set num_threads=1
save all {gds}
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata gds.txt {"-i(VD)" if sign > 0 else "i(VD)"} {gds}
.endc
.end
"""
    vgs, (current, conductance) = read_wrdata(run_deck(deck, run_dir) / "gds.txt", 2)
    order = np.argsort(sign * vgs)
    current, conductance = current[order], conductance[order]
    return extraction._along_sweep(current / (i0 * SWEEP_FINGERS * w_finger_um / l_um), current / conductance,
                                   "model gds")


# The forward difference to 0.7 V read these rows 2.5 to 23 % high. On the third, a side sweep at the default
# reltol read VA at IC 0.1 17 % low.
MODEL_GDS_ROWS = [("sg13_lv_pmos", "mos_tt", 27.0, 1.0, 10.0), ("sg13_lv_pmos", "mos_tt", 27.0, 5.0, 10.0),
                  ("sg13_lv_pmos", "mos_tt", 85.0, 0.5, 0.5), ("sg13_lv_nmos", "mos_tt", 27.0, 1.0, 10.0)]


@pytest.mark.parametrize("row", MODEL_GDS_ROWS, ids=lambda row: "_".join(f"{field:g}" if isinstance(field, float)
                                                                          else field for field in row))
def test_early_voltage_against_the_model_gds(tmp_path, row):
    model, section, temp_c, l_um, w_finger_um = row
    extracted = extract(model, section, temp_c, l_um, tmp_path / "extract", w_finger_um)
    reference = _model_early_voltages(tmp_path / "model", *row, float(extracted["i0_ua"]) * 1e-6)
    for ic, value in zip(EXTRACTED_IC, reference):
        assert float(extracted[f"va_ic{ic:g}_v"]) == pytest.approx(value, rel=0.01), f"IC {ic:g}"


OP_CASES = [(model, ic) for model in ("sg13_lv_nmos", "sg13_lv_pmos") for ic in (0.1, 1.0, 10.0)]


@pytest.mark.parametrize("model, ic", OP_CASES)
def test_relations_against_ngspice(model, ic, run_dir):
    # on the drawn finger split; IC read as 1/IC moves gm/ID by 2.2x and VDSAT by 2.3x
    size = size_mos(20e-6, 1.0, ic, model=model)
    point = simulate(size, 0.6, run_dir)
    assert size.gm_over_id == pytest.approx(point.gm_over_id, rel=0.05)
    assert size.vdsat_v == pytest.approx(point.vdsat_v, rel=0.25)
    assert size.intrinsic_gain == pytest.approx(point.gm_s / point.gds_s, rel=0.15)


# The EKV relation read these 0.897, 0.915, 1.073 and 1.026 of the model's gm/ID.
SHORT_CASES = [(model, section, temp_c) for model in ("sg13_lv_nmos", "sg13_lv_pmos")
               for section, temp_c in (("mos_ss", -40.0), ("mos_ff", 85.0))]


@pytest.mark.parametrize("model, section, temp_c", SHORT_CASES)
def test_gm_over_id_at_the_shortest_length(model, section, temp_c, run_dir):
    size = size_mos(100e-6, 0.13, 10.0, model=model, section=section, temp_c=temp_c)
    point = simulate(size, 0.6, run_dir)
    assert size.gm_over_id == pytest.approx(point.gm_over_id, rel=0.03)


# The gate capacitance comes from the model, so fTi must come within 15 % of the operating point's. The paper's
# relation on drawn L and toxo read 0.13 to 0.71 of it over these cases.
FTI_CASES = [(model, l_um, ic) for model in ("sg13_lv_nmos", "sg13_lv_pmos") for l_um in (0.13, 1.0)
             for ic in (0.1, 1.0, 10.0)]


@pytest.mark.parametrize("model, l_um, ic", FTI_CASES)
def test_intrinsic_bandwidth_against_ngspice(model, l_um, ic, run_dir):
    size = size_mos(20e-6, l_um, ic, model=model)
    ratio = size.fti_hz / simulate(size, 0.6, run_dir).fti_hz
    assert 0.85 < ratio < 1.15


@pytest.mark.parametrize("model, ic", [case for case in OP_CASES if case[1] > 0.5])
def test_paper_bandwidth_reads_under_the_model(model, ic, run_dir):
    size = size_mos(20e-6, 1.0, ic, model=model)
    ratio = size.paper_fti_hz / simulate(size, 0.6, run_dir).fti_hz
    assert 0.5 < ratio < 0.8


# The EKV gm/ID read the pmos at L = 1 um and IC 30 7.9 % high, and its gain 8.0 % high.
GAIN_CASES = [(model, l_um, ic) for model in ("sg13_lv_nmos", "sg13_lv_pmos") for l_um in (1.0, 5.0)
              for ic in (0.3, 30.0)]


@pytest.mark.parametrize("model, l_um, ic", GAIN_CASES)
def test_intrinsic_gain_between_table_points(model, l_um, ic, run_dir):
    size = size_mos(20e-6, l_um, ic, model=model)
    point = simulate(size, 0.6, run_dir)
    assert size.intrinsic_gain == pytest.approx(point.gm_s / point.gds_s, rel=0.07)


# the forward difference to 0.7 V read these 3 to 17 % high
@pytest.mark.parametrize("model, l_um, ic", GAIN_CASES)
def test_early_voltage_between_table_points(model, l_um, ic, run_dir):
    size = size_mos(20e-6, l_um, ic, model=model)
    point = simulate(size, 0.6, run_dir)
    assert size.va_v == pytest.approx(point.ids_a / point.gds_s, rel=0.02)

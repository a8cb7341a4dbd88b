import math

import numpy as np
import pytest

from ovate_cells.sizing import KitError, SimulationError, SizingError, check_finger, gm_over_id, size_mos, technology
from ovate_cells.sizing.core import TABLE, gate_bulk_cap, gate_source_cap, read_table, vdsat
from ovate_cells.sizing.extract import extract, fit_i0_n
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
    for line in TABLE.read_text().splitlines():
        fields = line.split(",")
        if fields[:5] == [model, section, f"{temp_c:g}", f"{l_um:g}", f"{w_finger_um:g}"]:
            return fields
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
    assert tech.n == pytest.approx(float(row[5]), rel=1e-6)
    assert tech.i0_a == pytest.approx(float(row[6]) * 1e-6, rel=1e-6)
    assert tech.va_v[1] == pytest.approx(float(row[8]), rel=1e-6)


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
    assert float(row["va_ic1_v"]) == pytest.approx(tech.va_v[1], rel=0.01)


OP_CASES = [(model, ic) for model in ("sg13_lv_nmos", "sg13_lv_pmos") for ic in (0.1, 1.0, 10.0)]


@pytest.mark.parametrize("model, ic", OP_CASES)
def test_relations_against_ngspice(model, ic, run_dir):
    # on the drawn finger split; IC read as 1/IC moves gm/ID by 2.2x and VDSAT by 2.3x
    size = size_mos(20e-6, 1.0, ic, model=model)
    point = simulate(size, 0.6, run_dir)
    assert size.gm_over_id == pytest.approx(point.gm_over_id, rel=0.05)
    assert size.vdsat_v == pytest.approx(point.vdsat_v, rel=0.25)
    assert size.intrinsic_gain == pytest.approx(point.gm_s / point.gds_s, rel=0.15)


@pytest.mark.parametrize("model, ic", [case for case in OP_CASES if case[1] > 0.5])
def test_intrinsic_bandwidth_against_ngspice(model, ic, run_dir):
    # the paper's charges on drawn L and oxide Cox read 25 to 42 % under the model at L = 1 um
    size = size_mos(20e-6, 1.0, ic, model=model)
    ratio = size.fti_hz / simulate(size, 0.6, run_dir).fti_hz
    assert 0.5 < ratio < 0.8

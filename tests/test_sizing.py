import math

import numpy as np
import pytest

from ovate_cells.sizing import KitError, SimulationError, SizingError, check_finger, gm_over_id, size_mos, technology
from ovate_cells.sizing.extract import extract, fit_i0_n, sweep_deck
from ovate_cells.sizing.ngspice import read_wrdata, run_deck


# LIMITS
@pytest.mark.parametrize("ic", [0.0, -1e-3])
def test_ic_not_positive(ic):
    with pytest.raises(SizingError, match="IC"):
        size_mos(10e-6, 1.0, ic)


@pytest.mark.parametrize("l_um", [0.12, 10.01])
def test_length_outside_kit(l_um):
    with pytest.raises(SizingError, match="outside"):
        size_mos(10e-6, l_um, 1.0)


def test_length_at_both_ends():
    assert size_mos(10e-6, 0.13, 1.0).l_um == 0.13
    assert size_mos(10e-6, 10.0, 1.0).l_um == 10.0


def test_length_off_grid():
    with pytest.raises(SizingError, match="10 nm"):
        size_mos(10e-6, 1.005, 1.0)


@pytest.mark.parametrize("width", [0.29, 0.305])
def test_finger_the_pcell_cannot_draw(width):
    with pytest.raises(SizingError, match="PCell cannot draw"):
        check_finger(width)


def test_finger_just_drawable():
    check_finger(0.30)


def test_sizing_below_smallest_finger():
    # 0.2 uA at IC = 10 and L = 0.13 um wants a width far under 0.3 um
    with pytest.raises(SizingError, match="under 0.3"):
        size_mos(0.2e-6, 0.13, 10.0)


def test_current_not_positive():
    with pytest.raises(SizingError, match="positive"):
        size_mos(0.0, 1.0, 1.0)


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        size_mos(10e-6, 1.0, 1.0, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        run_deck("* empty\n.end\n", "unused", kit="nokit")


def test_unknown_section():
    with pytest.raises(ValueError, match="mos_xx"):
        technology("sg13_lv_nmos", 1.0, section="mos_xx")


def test_unextracted_temperature():
    with pytest.raises(SizingError, match="make sizing-tables"):
        technology("sg13_lv_nmos", 1.0, temp_c=85.0)


# SIZING RELATIONS
def test_width_follows_inversion_coefficient():
    low = size_mos(50e-6, 1.0, 1.0)
    high = size_mos(50e-6, 1.0, 4.0)
    assert low.w_um / high.w_um == pytest.approx(4.0, rel=0.02)
    assert low.ic == pytest.approx(1.0, rel=0.01)


def test_fingers_split_on_grid():
    size = size_mos(190e-6, 1.5, 2.0, max_finger_um=10.0)
    assert size.w_finger_um <= 10.0
    assert abs(size.w_finger_um * 100 - round(size.w_finger_um * 100)) < 1e-6
    assert size.ic == pytest.approx(2.0, rel=0.01)


def test_gm_over_id_limits():
    ut = 0.025852
    assert gm_over_id(1e-4, 1.0) == pytest.approx(1 / ut, rel=1e-3)
    assert gm_over_id(100.0, 1.0) == pytest.approx(1 / (ut * math.sqrt(100.0)), rel=0.06)


# TABLE
def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        technology("sg13_lv_nmos", 1.0, table=tmp_path / "none.csv")


def test_garbled_table(tmp_path):
    table = tmp_path / "garbled.csv"
    table.write_text("model,section,temp_c,l_um,n,i0_ua\nsg13_lv_nmos,mos_tt,27,1,one,0.8\n")
    with pytest.raises(SizingError, match="unparsed"):
        technology("sg13_lv_nmos", 1.0, table=table)


def test_headerless_table(tmp_path):
    table = tmp_path / "headerless.csv"
    table.write_text("1,2,3\n")
    with pytest.raises(SizingError, match="header"):
        technology("sg13_lv_nmos", 1.0, table=table)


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
    with pytest.raises(SimulationError, match="ngspice"):
        run_deck("* broken\nXM1 d g 0 0 no_such_model w=1u l=1u\n.control\nop\n.endc\n.end\n", run_dir)
        read_wrdata(run_dir / "sweep.txt", 1)


def test_sweep_without_moderate_inversion():
    vgs = np.linspace(0, 0.2, 50)
    current = 1e-12 * np.exp(vgs / 0.035)
    with pytest.raises(SimulationError, match="moderate inversion"):
        fit_i0_n(vgs, current, 10.0, 27.0)


def test_sweep_with_zero_current():
    with pytest.raises(SimulationError, match="non-positive"):
        fit_i0_n(np.linspace(0, 1, 50), np.zeros(50), 10.0, 27.0)


# SECOND SIMULATION
def test_table_matches_fresh_extraction(run_dir):
    i0, n = extract("sg13_lv_nmos", "mos_tt", 27.0, 1.0, run_dir)
    table_i0, table_n = technology("sg13_lv_nmos", 1.0)
    assert i0 == pytest.approx(table_i0, rel=0.01)
    assert n == pytest.approx(table_n, rel=0.01)


def simulated_gm_over_id(size, run_dir):
    """gm/ID of a sized device at VDS = 0.6 V, from a fine VGS sweep around its drain current."""
    deck = sweep_deck(size.model, size.section, size.temp_c, size.l_um, w_um=size.w_um)
    deck = deck.replace(f"ng=1", f"ng={size.ng}")
    folder = run_deck(deck, run_dir)
    vgs, (current,) = read_wrdata(folder / "sweep.txt", 1)
    slope = np.gradient(current, vgs)
    at = np.interp(size.id_a, current, slope)
    return at / size.id_a


@pytest.mark.parametrize("ic", [1.0, 10.0])
def test_gm_over_id_against_ngspice(ic, run_dir):
    size = size_mos(20e-6, 1.0, ic)
    simulated = simulated_gm_over_id(size, run_dir)
    ekv = 2.0 / (size.n * 0.025852 * (1.0 + math.sqrt(1.0 + 4.0 * size.ic)))
    # a factor of 2, or IC read as 1/IC (0.1 instead of 10), lies far outside 10 %
    assert simulated == pytest.approx(ekv, rel=0.10)

import math

import numpy as np
import pytest

from ovate_cells.sizing import KitError, SimulationError
from ovate_cells.sizing.npn import (FIELDS, TABLE, NpnError, check_kit, kit_sections, npn_gm, npn_point, peak_ft,
                                    simulate, transit_frequency, unity_frequency)


def table_lines():
    return TABLE.read_text().splitlines(keepends=True)


def write_rows(path, rows, header=",".join(FIELDS)):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


# LIMITS
@pytest.mark.parametrize("ic_a", [9.99e-6, 1.001e-3])
def test_current_outside_table(ic_a):
    with pytest.raises(NpnError, match="outside"):
        npn_point(ic_a)


def test_current_at_both_ends():
    assert npn_point(10e-6).ic_a == 10e-6
    assert npn_point(1e-3).ic_a == 1e-3


@pytest.mark.parametrize("temp_c", [-40.1, 85.1])
def test_temperature_outside_table(temp_c):
    with pytest.raises(NpnError, match="outside"):
        npn_point(100e-6, temp_c=temp_c)


def test_temperature_at_both_ends():
    assert npn_point(100e-6, temp_c=-40.0).vbe_v > npn_point(100e-6, temp_c=85.0).vbe_v


def test_emitter_count_not_in_table():
    with pytest.raises(NpnError, match="Nx = 3"):
        npn_point(100e-6, nx=3)


def test_unknown_section():
    with pytest.raises(NpnError, match="hbt_xx"):
        npn_point(100e-6, section="hbt_xx")
    with pytest.raises(NpnError, match="cornerHBT.lib"):
        check_kit(("hbt_typ", "hbt_xx"))


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        npn_point(100e-6, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        kit_sections("nokit")


def test_current_not_positive():
    with pytest.raises(NpnError, match="positive"):
        npn_gm(0.0)


# TABLE
def test_missing_table(tmp_path):
    with pytest.raises(NpnError, match="missing"):
        npn_point(100e-6, table=tmp_path / "none.csv")


def test_garbled_number(tmp_path):
    lines = table_lines()
    row = next(k for k, line in enumerate(lines) if line.startswith("hbt_typ,27,1,100,"))
    lines[row] = lines[row].replace("hbt_typ,27,1,100,", "hbt_typ,27,1,1O0,")
    path = tmp_path / "garbled.csv"
    path.write_text("".join(lines))
    with pytest.raises(NpnError, match="unparsed"):
        npn_point(100e-6, table=path)


def test_header_lacks_column(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("#")]
    lines[0] = lines[0].replace(",ft_ghz", ",ft")
    path = tmp_path / "renamed.csv"
    path.write_text("".join(lines))
    with pytest.raises(NpnError, match="ft_ghz"):
        npn_point(100e-6, table=path)


def test_grid_with_a_hole(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("hbt_typ,85,1,300,")]
    path = tmp_path / "holed.csv"
    path.write_text("".join(lines))
    with pytest.raises(NpnError, match="full grid"):
        npn_point(100e-6, table=path)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_ft_in_either_order(order, tmp_path):
    rows = ["hbt_typ,27,1,300,0.825,771,0.73,191.4", "hbt_typ,27,2,1000,0.845,727,0.63,242.3"]
    path = write_rows(tmp_path / "two.csv", rows[::order])
    ft, nx, ic = peak_ft(table=path)
    assert (ft, nx, ic) == (pytest.approx(242.3e9), 2, pytest.approx(1e-3))


# GM AND VBE
def test_ideal_gm():
    assert npn_gm(1e-3) == pytest.approx(1e-3 / 0.025865, rel=1e-4)
    assert npn_gm(1e-3, -40.0) / npn_gm(1e-3, 85.0) == pytest.approx(358.15 / 233.15, rel=1e-6)


@pytest.mark.parametrize("section", ["hbt_typ", "hbt_bcs", "hbt_wcs"])
@pytest.mark.parametrize("nx", [1, 2, 4])
def test_simulated_gm_at_10ua(section, nx):
    point = npn_point(10e-6, nx, section)
    simulated = point.gm_ut_over_ic * point.gm_s
    assert simulated == pytest.approx(npn_gm(10e-6), rel=0.04)


def test_simulated_gm_at_1ma():
    # Emitter and base resistance take about half of IC/UT from a single emitter at 1 mA,
    # and a quarter from four, because they scale as 1/Nx.
    single = npn_point(1e-3, 1).gm_ut_over_ic
    quad = npn_point(1e-3, 4).gm_ut_over_ic
    assert 0.40 < single < 0.55
    assert 0.70 < quad < 0.85


def test_vbe_of_doubled_emitter():
    # twice the emitter area lowers VBE by UT ln 2 while the junction is ideal
    step = npn_point(10e-6, 1).vbe_v - npn_point(10e-6, 2).vbe_v
    assert step == pytest.approx(0.025865 * math.log(2), abs=1.5e-3)


# FT EXTRACTION
def test_ft_of_single_pole():
    frequency = np.logspace(4, 12, 161)
    h21 = 500.0 / np.sqrt(1.0 + (frequency / 1e8) ** 2)
    assert transit_frequency(frequency, h21) == pytest.approx(5e10, rel=0.01)
    assert unity_frequency(frequency, h21) == pytest.approx(5e10, rel=0.01)


def test_ft_without_rolloff():
    frequency = np.logspace(4, 12, 161)
    flat = np.full_like(frequency, 500.0)
    with pytest.raises(SimulationError, match="20 dB/decade"):
        transit_frequency(frequency, flat)
    with pytest.raises(SimulationError, match="unity"):
        unity_frequency(frequency, flat)


# SECOND SIMULATION
def test_fresh_point_between_table_currents(run_dir):
    fresh = simulate("hbt_typ", 27.0, 2, 150e-6, run_dir)
    assert fresh["vbe_v"] == pytest.approx(npn_point(150e-6, 2).vbe_v, abs=2e-3)


def test_ft_against_unity_crossing(run_dir):
    # |h21| flattens above about fT/3 (feed-forward through the base-collector capacitance),
    # so the unity crossing lies 9 to 28 % above the 20 dB/decade value over the table.
    fresh = simulate("hbt_typ", 27.0, 2, 100e-6, run_dir)
    ratio = unity_frequency(fresh["frequency_hz"], fresh["h21"]) / npn_point(100e-6, 2).ft_hz
    assert 1.0 < ratio < 1.2

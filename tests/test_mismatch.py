import math
import shutil

import pytest

from ovate_cells.sizing import KitError, SimulationError, SizingError, size_mos
from ovate_cells.kit import ngspice_models
from ovate_cells.sizing.mismatch import (MOS_FILE, RESISTOR_FILE, device_current_sigma, mirror_sigma,
                                         mos_mismatch, pair_sigma_v, resistor_mismatch, resistor_sigma,
                                         sigma_beta, sigma_vt)
from ovate_cells.sizing.monte_carlo import mirror_monte_carlo, read_samples

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


# CLOSED-FORM VALUES
def test_nmos_at_100_by_1():
    # delvto_mm 3.9 mV, factuo_mm 0.5 %, dw_mm 4 nm, dl_mm 2 nm on 100 um^2
    vt = 3.9e-3 / math.sqrt(100.0)
    beta = math.sqrt((0.005 / 10.0) ** 2 + (0.004 / 100.0) ** 2 + (0.002 / 1.0) ** 2)
    assert sigma_vt(NMOS, 100.0, 1.0) == pytest.approx(0.39e-3, rel=1e-3)
    assert sigma_beta(NMOS, 100.0, 1.0) == pytest.approx(2.062e-3, rel=1e-3)
    assert sigma_beta(NMOS, 100.0, 1.0) == pytest.approx(beta, rel=1e-9)

    device = math.sqrt((20.0 * vt) ** 2 + beta ** 2)
    assert device_current_sigma(NMOS, 20.0, 100.0, 1.0) == pytest.approx(8.068e-3, rel=1e-3)
    assert mirror_sigma(NMOS, 20.0, 100.0, 100.0, 1.0) == pytest.approx(math.sqrt(2.0) * device, rel=1e-9)
    assert pair_sigma_v(NMOS, 20.0, 100.0, 1.0) == pytest.approx(0.5705e-3, rel=1e-3)


def test_pmos_threshold():
    assert sigma_vt(PMOS, 100.0, 1.0) == pytest.approx(0.22e-3, rel=1e-3)


def test_threshold_follows_area():
    assert sigma_vt(NMOS, 10.0, 1.0) / sigma_vt(NMOS, 40.0, 1.0) == pytest.approx(2.0, rel=1e-9)
    assert sigma_vt(NMOS, 10.0, 1.0) == pytest.approx(sigma_vt(NMOS, 1.0, 10.0), rel=1e-9)


def test_mirror_of_unequal_devices_in_both_orders():
    small = device_current_sigma(NMOS, 20.0, 25.0, 1.0)
    large = device_current_sigma(NMOS, 20.0, 100.0, 1.0)
    expected = math.hypot(small, large)
    assert mirror_sigma(NMOS, 20.0, 25.0, 100.0, 1.0) == pytest.approx(expected, rel=1e-9)
    assert mirror_sigma(NMOS, 20.0, 100.0, 25.0, 1.0) == pytest.approx(expected, rel=1e-9)
    assert small > large


def test_rppd_at_1_by_10():
    # smm_rsh 1.5 %um, smm_w and smm_l 0.01 um^1.5
    expected = math.sqrt(0.015 ** 2 / 10.0 + (0.01 / math.sqrt(10.0)) ** 2 + (0.01 / 10.0) ** 2)
    assert resistor_sigma(1.0, 10.0) == pytest.approx(expected, rel=1e-9)
    assert resistor_sigma(1.0, 10.0) == pytest.approx(5.788e-3, rel=1e-3)


# LIMITS
@pytest.mark.parametrize("w_um, l_um", [(0.0, 1.0), (1.0, 0.0), (-1e-6, 1.0), (1.0, -1e-6)])
def test_geometry_not_positive(w_um, l_um):
    for call in (lambda: sigma_vt(NMOS, w_um, l_um), lambda: sigma_beta(NMOS, w_um, l_um),
                 lambda: device_current_sigma(NMOS, 20.0, w_um, l_um),
                 lambda: mirror_sigma(NMOS, 20.0, w_um, 10.0, l_um),
                 lambda: mirror_sigma(NMOS, 20.0, 10.0, w_um, l_um),
                 lambda: pair_sigma_v(NMOS, 20.0, w_um, l_um), lambda: resistor_sigma(w_um, l_um)):
        with pytest.raises(SizingError, match="positive"):
            call()


def test_geometry_just_positive():
    assert sigma_vt(NMOS, 1e-6, 1e-6) > 0
    assert resistor_sigma(1e-6, 1e-6) > 0


@pytest.mark.parametrize("gm_over_id", [0.0, -1e-6])
def test_gm_over_id_not_positive(gm_over_id):
    for call in (lambda: device_current_sigma(NMOS, gm_over_id, 10.0, 1.0),
                 lambda: mirror_sigma(NMOS, gm_over_id, 10.0, 10.0, 1.0),
                 lambda: pair_sigma_v(NMOS, gm_over_id, 10.0, 1.0)):
        with pytest.raises(SizingError, match="gm/ID"):
            call()


def test_gm_over_id_just_positive():
    assert pair_sigma_v(NMOS, 1e-6, 10.0, 1.0) > 0


def test_unknown_model():
    for call in (lambda: mos_mismatch("sg13_hv_nmos"), lambda: sigma_vt("sg13_hv_nmos", 10.0, 1.0),
                 lambda: sigma_beta("sg13_hv_nmos", 10.0, 1.0),
                 lambda: device_current_sigma("sg13_hv_nmos", 20.0, 10.0, 1.0),
                 lambda: mirror_sigma("sg13_hv_nmos", 20.0, 10.0, 10.0, 1.0),
                 lambda: pair_sigma_v("sg13_hv_nmos", 20.0, 10.0, 1.0)):
        with pytest.raises(KitError, match="sg13_hv_nmos"):
            call()


def test_wrong_kit():
    with pytest.raises(KitError, match="nokit"):
        mos_mismatch(NMOS, kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        resistor_sigma(1.0, 10.0, kit="nokit")


# KIT FILES
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A copy of both mismatch files under a PDK_ROOT of its own, for the test to spoil."""
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in (MOS_FILE, RESISTOR_FILE):
        shutil.copy(ngspice_models() / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def spoil(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copied_kit_reads_alike(fake_kit):
    assert mos_mismatch(PMOS).avt_v_um == pytest.approx(2.2e-3)
    assert resistor_mismatch().arsh_um == pytest.approx(0.015)


@pytest.mark.parametrize("name", [MOS_FILE, RESISTOR_FILE])
def test_missing_file(fake_kit, name):
    (fake_kit / name).unlink()
    with pytest.raises(KitError, match=name):
        mos_mismatch(NMOS) if name == MOS_FILE else resistor_sigma(1.0, 10.0)


def test_missing_mos_parameter(fake_kit):
    spoil(fake_kit / MOS_FILE, ".param sg13g2_lv_pmos_dl_mm", "* removed")
    mos_mismatch(NMOS)
    with pytest.raises(KitError, match=f"{MOS_FILE}.*sg13g2_lv_pmos_dl_mm"):
        mos_mismatch(PMOS)


def test_garbled_mos_parameter(fake_kit):
    spoil(fake_kit / MOS_FILE, "= 0.0039", "= 0.00.39")
    with pytest.raises(KitError, match=f"{MOS_FILE}.*delvto_mm.*not a number"):
        sigma_vt(NMOS, 10.0, 1.0)


def test_negative_mos_parameter(fake_kit):
    spoil(fake_kit / MOS_FILE, "= 0.0039", "= -0.0039")
    with pytest.raises(KitError, match="positive"):
        sigma_vt(NMOS, 10.0, 1.0)


def test_missing_rppd_parameter(fake_kit):
    spoil(fake_kit / RESISTOR_FILE, "+smm_rsh=1.5", "+smm_rshx=1.5")
    with pytest.raises(KitError, match=f"{RESISTOR_FILE}.*smm_rsh"):
        resistor_sigma(1.0, 10.0)


def test_garbled_rppd_parameter(fake_kit):
    spoil(fake_kit / RESISTOR_FILE, "+smm_rsh=1.5", "+smm_rsh=1.5%")
    with pytest.raises(KitError, match="not a number"):
        resistor_sigma(1.0, 10.0)


def test_rppd_without_subcircuit(fake_kit):
    spoil(fake_kit / RESISTOR_FILE, ".subckt rppd", ".subckt rppd_old")
    with pytest.raises(KitError, match="no rppd subcircuit"):
        resistor_sigma(1.0, 10.0)


def test_rppd_without_mismatch_switch(fake_kit):
    text = (fake_kit / RESISTOR_FILE).read_text()
    start = text.index(".subckt rppd")
    (fake_kit / RESISTOR_FILE).write_text(text[:start] + text[start:].replace("+sw_mman=1", "+sw_mman=0", 1))
    with pytest.raises(KitError, match="sw_mman"):
        resistor_sigma(1.0, 10.0)


# SECOND SIMULATION
def test_repeated_samples(tmp_path):
    path = tmp_path / "mirror.txt"
    path.write_text(" 0 1.01\n 1 0.99\n 2 1.01\n")
    with pytest.raises(SimulationError, match="repeat"):
        read_samples(path, 3)


def test_too_few_samples(tmp_path):
    path = tmp_path / "mirror.txt"
    path.write_text(" 0 1.01\n 1 0.99\n")
    with pytest.raises(SimulationError, match="holds 2 samples"):
        read_samples(path, 3)


def test_mirror_against_monte_carlo(run_dir):
    size = size_mos(50e-6, 1.0, 1.0, section="mos_tt", temp_c=27.0)
    error = mirror_monte_carlo(size, size, run_dir)
    expected = mirror_sigma(NMOS, size.gm_over_id, size.w_um, size.w_um, size.l_um)
    assert abs(error.mean()) < 0.01
    # 40 samples know the sigma to about 11 %, so the factors of sqrt(2) are left to the closed-form tests
    assert error.std(ddof=1) == pytest.approx(expected, rel=0.30)

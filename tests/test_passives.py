import shutil

import pytest

from ovate_cells.kit import ngspice_models
from ovate_cells.sizing import KitError, SizingError
from ovate_cells.sizing.passives import (CAP_CORNERS, CAP_FILE, RES_CORNERS, RES_FILE, cmim_capacitance,
                                         cmim_figures, rppd_figures, rppd_resistance)

FILES = (CAP_CORNERS, CAP_FILE, RES_CORNERS, RES_FILE)


# HAND CALCULATIONS
# cap_carea 1.5 fF/um2 (0.9 and 1.1 times at bcs and wcs), CJSW 40 aF/um
@pytest.mark.parametrize("section, carea", [("cap_typ", 1.5e-15), ("cap_bcs", 1.35e-15), ("cap_wcs", 1.65e-15)])
def test_cmim_2_by_2(section, carea):
    assert cmim_capacitance(2.0, 2.0, section) == pytest.approx(carea * 4.0 + 40e-18 * 8.0, rel=1e-9, abs=0)


def test_cmim_typical_default():
    assert cmim_capacitance(2.0, 2.0) == pytest.approx(6.32e-15, rel=1e-9, abs=0)
    assert cmim_capacitance(5.0, 4.0) == pytest.approx(30.72e-15, rel=1e-9, abs=0)
    assert cmim_capacitance(4.0, 5.0) == cmim_capacitance(5.0, 4.0)


# rsh_rppd 260 (234 and 286 at bcs and wcs), W + 0.006 um in weff and again in xw, 35 ohm um at each end
@pytest.mark.parametrize("section, rsh", [("res_typ", 260.0), ("res_bcs", 234.0), ("res_wcs", 286.0)])
def test_rppd_1_by_3(section, rsh):
    assert rppd_resistance(1.0, 3.0, section) == pytest.approx(rsh * 3.0 / 1.012 + 2 * 35.0, rel=1e-9, abs=0)


def test_rppd_typical_default():
    assert rppd_resistance(1.0, 3.0) == pytest.approx(840.751, rel=1e-6, abs=0)
    assert rppd_resistance(2.0, 4.0) == pytest.approx(260.0 * 4.0 / 2.012 + 35.0, rel=1e-9, abs=0)


def test_rppd_figures():
    figures = rppd_figures()
    assert figures.ends == 2
    assert figures.width_offset_um == pytest.approx(0.012, rel=1e-9, abs=0)
    assert figures.end_ohm_um == pytest.approx(35.0, rel=1e-9, abs=0)
    assert figures.rsh_ohm == 260.0


def test_cmim_figures():
    figures = cmim_figures()
    assert figures.carea_f_um2 == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert figures.cjsw_f_um == pytest.approx(40e-18, rel=1e-12, abs=0)


# INPUTS
@pytest.mark.parametrize("section", ["cap_tt", "res_typ", "cap_typ_mismatch", ""])
def test_cmim_unknown_section(section):
    with pytest.raises(KitError, match="unknown cornerCAP.lib section"):
        cmim_capacitance(2.0, 2.0, section)


@pytest.mark.parametrize("section", ["res_tt", "cap_typ", "res_typ_mismatch", ""])
def test_rppd_unknown_section(section):
    with pytest.raises(KitError, match="unknown cornerRES.lib section"):
        rppd_resistance(1.0, 3.0, section)


@pytest.mark.parametrize("function", [cmim_capacitance, rppd_resistance])
@pytest.mark.parametrize("w_um, l_um", [(0.0, 2.0), (2.0, 0.0), (-1.0, 2.0)])
def test_geometry_not_positive(function, w_um, l_um):
    with pytest.raises(SizingError, match="must both be positive"):
        function(w_um, l_um)


# SPOILT KIT FILES
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A copy of the four model files under a PDK_ROOT of its own, for the test to spoil."""
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in FILES:
        shutil.copy(ngspice_models() / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def spoil(models, name, old, new):
    path = models / name
    text = path.read_text()
    assert text.count(old) >= 1
    path.write_text(text.replace(old, new))


def test_fake_kit_reads_as_the_kit(fake_kit):
    assert cmim_capacitance(2.0, 2.0) == pytest.approx(6.32e-15, rel=1e-9, abs=0)
    assert rppd_resistance(1.0, 3.0) == pytest.approx(840.751, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, function", [(CAP_CORNERS, cmim_capacitance), (CAP_FILE, cmim_capacitance),
                                            (RES_CORNERS, rppd_resistance), (RES_FILE, rppd_resistance)])
def test_missing_model_file(fake_kit, name, function):
    (fake_kit / name).unlink()
    with pytest.raises(KitError, match=f"model file .*{name} is missing"):
        function(2.0, 2.0)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        cmim_capacitance(2.0, 2.0)


@pytest.mark.parametrize("name, old, new, function, says", [
    (CAP_CORNERS, ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-1x5", cmim_capacitance, "'1.5E-1x5'"),
    (CAP_CORNERS, ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15*", cmim_capacitance, "''"),
    (CAP_FILE, "CJSW=40E-18", "CJSW=40E-18x", cmim_capacitance, "'40E-18x'"),
    (RES_CORNERS, ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 26O.0", rppd_resistance, "'26O.0'"),
    (RES_FILE, "+rzspec=35e-6", "+rzspec=35e-6u", rppd_resistance, "'35e-6u'"),
    (RES_FILE, "+xw=0.006", "+xw=0,006", rppd_resistance, "'0,006'"),
    (RES_FILE, "+weff=w+0.006e-6", "+weff=w+O.006e-6", rppd_resistance, "'O.006e-6'"),
], ids=["carea", "carea_product", "cjsw", "rsh", "rzspec", "xw", "weff"])
def test_garbled_number(fake_kit, name, old, new, function, says):
    spoil(fake_kit, name, old, new)
    with pytest.raises(KitError) as error:
        function(2.0, 2.0)
    assert f"{says} is not a number" in str(error.value)


@pytest.mark.parametrize("name, old, new, function, says", [
    (CAP_CORNERS, ".param cap_carea = 1.5E-15\n", "", cmim_capacitance, "sets no cap_carea"),
    (CAP_CORNERS, ".LIB cap_typ\n", ".LIB cap_tt\n", cmim_capacitance, "holds no section cap_typ"),
    (CAP_FILE, " CJSW=40E-18", "", cmim_capacitance, "holds no cjsw"),
    (CAP_FILE, "CJ=cap_carea", "CJ=1.5E-15", cmim_capacitance, "cj = '1.5E-15'"),
    (CAP_FILE, ".model cmim_core", ".model cmim_other", cmim_capacitance, "no cmim_core model"),
    (RES_CORNERS, ".param rsh_rppd  = 260.0\n", "", rppd_resistance, "sets no rsh_rppd"),
    (RES_FILE, "+rzspec=35e-6\n", "", rppd_resistance, "holds no rzspec"),
    (RES_FILE, "+rc=rz\n+ca=cax", "+rc=0\n+ca=cax", rppd_resistance, "rc = '0'"),
    (RES_FILE, "+c1=1 c2=1", "+c1=2 c2=1", rppd_resistance, "c1 = 2"),
    (RES_FILE, "+rsh=rsh_rppd", "+rsh=260", rppd_resistance, "rsh = '260'"),
    (RES_FILE, ".subckt rppd 1 2 bn", ".subckt rppd_old 1 2 bn", rppd_resistance, "no rppd subcircuit"),
], ids=["no_carea", "no_section", "no_cjsw", "cj_typed", "no_model", "no_rsh", "no_rzspec", "rc_zero",
        "two_contacts", "rsh_typed", "no_subcircuit"])
def test_kit_file_changed(fake_kit, name, old, new, function, says):
    spoil(fake_kit, name, old, new)
    with pytest.raises(KitError) as error:
        function(2.0, 2.0)
    assert says in str(error.value)


def test_one_contacted_end(fake_kit):
    spoil(fake_kit, RES_FILE, "+c1=1 c2=1", "+c1=1")
    assert rppd_figures().ends == 1
    assert rppd_resistance(1.0, 3.0) == pytest.approx(260.0 * 3.0 / 1.012 + 35.0, rel=1e-9, abs=0)

import math
import re

import numpy as np
import pytest

from conftest import edited_copy

from ovate_cells.sizing import SizingError, size_mos
from ovate_cells.sizing.mismatch import mirror_sigma
from ovate_cells.sizing.ngspice import run_deck
from ovate_cells.sizing.operating_point import simulate
from ovate_cells.sizing.core import redraw
from ovate_cells.sizing.monte_carlo import mirror_monte_carlo
from ovate_cells.sizing.operating_point import leakage
from ovate_cells.vco.tails import TABLE, mismatch_split, read_sizing, split, worst


# MISMATCH SPLIT
def test_split_by_hand():
    assert split([("a", 0.003, 1.0), ("b", 0.004, 1.0)]) == pytest.approx(0.005)
    assert split([("a", 0.001, 2.7), ("b", 0.001, 1.7)]) == pytest.approx(math.hypot(0.0027, 0.0017))


@pytest.mark.parametrize("term", [("a", -1e-3, 1.0), ("a", float("nan"), 1.0), ("a", 1e-3, 0.0)])
def test_split_rejects_a_bad_term(term):
    with pytest.raises(SizingError):
        split([term])


def test_split_of_nothing():
    with pytest.raises(SizingError):
        split([])


def test_subtraction_factors_scale_the_references():
    devices = read_sizing()
    terms, used, left = mismatch_split(devices)
    factors = {name: factor for name, _, factor in terms}
    assert factors["Itot reference mirror"] == pytest.approx(1 / 0.42, rel=0.01)
    assert factors["Ix reference mirror"] == pytest.approx(0.58 / 0.42, rel=0.01)
    assert used**2 + left**2 == pytest.approx(0.008**2)


# WORST OF
def test_worst_in_both_orders():
    assert worst({"mos_ss": 0.005, "mos_ff": 0.006}) == "mos_ff"
    assert worst({"mos_ff": 0.006, "mos_ss": 0.005}) == "mos_ff"


def test_worst_with_a_nan():
    with pytest.raises(SizingError, match="not a number"):
        worst({"mos_ss": 0.005, "mos_ff": float("nan")})


def test_worst_of_nothing():
    with pytest.raises(SizingError):
        worst({})


# TABLE
def test_committed_table_sizes():
    devices = read_sizing()
    main, reference = devices["main_tail"].size, devices["main_ref"].size
    assert main.ng == 2 * reference.ng and main.w_finger_um == reference.w_finger_um
    assert reference.ic == pytest.approx(main.ic, rel=1e-3)
    assert devices["latch_tail"].size.ng == 8 * devices["latch_ref"].size.ng


def _edited(tmp_path, old, new):
    return edited_copy(TABLE, tmp_path, old, new)


def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_sizing(tmp_path / "none.csv")


def test_garbled_row(tmp_path):
    with pytest.raises(SizingError, match="unparsed"):
        read_sizing(_edited(tmp_path, "main_tail,main,sg13_lv_nmos,4,128.5,", "main_tail,main,sg13_lv_nmos,4,12l.5,"))


def test_wrong_header(tmp_path):
    with pytest.raises(SizingError, match="header"):
        read_sizing(_edited(tmp_path, "temp_c,unit_of", "temp,unit_of"))


def test_reference_not_a_whole_fraction(tmp_path):
    with pytest.raises(SizingError, match="whole fraction"):
        read_sizing(_edited(tmp_path, "latch_ref,latch,sg13_lv_nmos,1,22.1875,", "latch_ref,latch,sg13_lv_nmos,1,22.1,"))


def test_reference_of_an_unknown_unit(tmp_path):
    with pytest.raises(SizingError, match="not a sized device"):
        read_sizing(_edited(tmp_path, "mos_ss,-40,main_tail", "mos_ss,-40,main_tall"))


def test_table_without_a_main_tail(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text("\n".join(line for line in TABLE.read_text().splitlines() if "main_" not in line) + "\n")
    with pytest.raises(SizingError, match="main_tail"):
        read_sizing(path)


def test_redrawn_device_keeps_its_current():
    size = size_mos(113e-6, 3.2, 2.9, section="mos_ss", temp_c=-40.0)
    hot = redraw(size, 85.0, "mos_ff")
    assert hot.w_um == size.w_um and hot.ng == size.ng
    assert hot.ic * hot.i0_a * hot.w_um / hot.l_um == pytest.approx(size.id_a)
    assert hot.ic < size.ic


# SECOND SIMULATION
def test_leakage_table_against_ngspice(run_dir):
    size = redraw(size_mos(113e-6, 3.2, 2.9, section="mos_ss", temp_c=-40.0), 85.0, "mos_ff")
    assert size.ioff_a == pytest.approx(leakage(size, 0.6, run_dir), rel=0.05)


def _ac_capacitance(size, node, run_dir):
    point = simulate(size, 0.17, run_dir / "op")
    sign = 1 if size.model.endswith("nmos") else -1
    drain_ac, gate_ac = ("ac 1", "") if node == "drain" else ("", "ac 1")
    deck = f"""* {size.model} small-signal capacitance at one node
.lib cornerMOSlv.lib {size.section}
XM1 d g 0 0 {size.model} w={size.w_um:.4f}u l={size.l_um:g}u ng={size.ng}
VD d 0 dc {sign * 0.17} {drain_ac}
VG g 0 dc {sign * point.vgs_v} {gate_ac}
.option temp={size.temp_c:g} tnom=27
.control
set num_threads=1
ac lin 1 1e6 1e6
print imag(i(V{'D' if node == 'drain' else 'G'}))
.endc
.end
"""
    folder = run_deck(deck, run_dir / "ac")
    found = re.search(r"^imag\(i\(v[dg]\)\)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M | re.I)
    return abs(float(found.group(1))) / (2 * math.pi * 1e6), point


def test_drain_capacitance_against_ac(run_dir):
    size = read_sizing()["main_tail"].size
    measured, point = _ac_capacitance(size, "drain", run_dir)
    assert point.drain_cap_f == pytest.approx(measured, rel=0.15)


def test_gate_capacitance_against_ac(run_dir):
    size = read_sizing()["main_tail"].size
    measured, point = _ac_capacitance(size, "gate", run_dir)
    assert point.gate_cap_f == pytest.approx(measured, rel=0.10)


def test_tail_pair_against_monte_carlo(run_dir):
    devices = read_sizing()
    main, reference = devices["main_tail"].size, devices["main_ref"].size
    samples = mirror_monte_carlo(reference, main, run_dir)
    expected = mirror_sigma(main.model, main.gm_over_id, reference.w_um, main.w_um, main.l_um)
    assert abs(np.mean(samples)) < 0.005
    assert samples.std(ddof=1) == pytest.approx(expected, rel=0.30)


def test_line_time_constant_against_transient(run_dir):
    # a 1 % step of the main reference current settles the line with tau = C / gm of the reference
    devices = read_sizing()
    main, reference = devices["main_tail"], devices["main_ref"]
    capacitance = sum(device.count * simulate(device.size, 0.6, run_dir / device.name).gate_cap_f
                      for device in (main, reference))
    point = simulate(reference.size, 0.6, run_dir / "reference_gm")
    tau = capacitance / point.gm_s

    def instance(name, drain, size):
        return f"{name} {drain} line 0 0 {size.model} w={size.w_um:.4f}u l={size.l_um:g}u ng={size.ng}"
    tails = "\n".join(instance(f"XT{k}", "tail", main.size) for k in range(main.count))
    deck = f"""* main gate line after a 1 % step of its reference
.lib cornerMOSlv.lib mos_ss
.option temp=-40 tnom=27
Iref 0 line pwl(0 {reference.size.id_a:.6e} 10n {reference.size.id_a:.6e} 10.1n {reference.size.id_a * 1.01:.6e})
{instance("XR", "line", reference.size)}
{tails}
VT tail 0 0.6
.control
set num_threads=1
tran 0.1n 400n
meas tran start find v(line) at=10n
meas tran final find v(line) at=400n
let target = start + 0.632 * (final - start)
meas tran crossing when v(line)=target rise=1
print crossing
.endc
.end
"""
    folder = run_deck(deck, run_dir / "transient")
    found = re.search(r"^crossing\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M)
    assert found, "the line never crossed 63 % of its step"
    assert float(found.group(1)) - 10.1e-9 == pytest.approx(tau, rel=0.25)

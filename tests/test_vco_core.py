import re

import numpy as np
import pytest

from conftest import ROOT, edited_copy
from ovate_cells.cells.cases import load_cases
from ovate_cells.sizing.core import SizingError
from ovate_cells.benches import schematic_deck
from ovate_cells.sizing.ngspice import read_wrdata, run_deck
from ovate_cells.vco import bench, core, study
from ovate_cells.vco.tails import TABLE, read_table

CASES = ROOT / "tests" / "cases" / "primitives"
STOPPED_IX = 0.98           # latch tails take 0.98 of Itot, far past every corner's stop point


def _edited(tmp_path, old, new):
    return edited_copy(TABLE, tmp_path, old, new)


# PARTS
def test_parts_are_the_primitive_cases():
    params = core.resolve()
    drawn = {case["cell"]: case for case in load_cases(CASES)}
    for role, part in params["parts"].items():
        assert part == drawn[part["cell"]], role
    assert params["ports"] == ["VDD", "VSS", "EN", "IMAIN", "ILATCH", "IBUF", "IBIAS", "OUTP", "OUTN"]


def test_every_core_device_is_in_the_table():
    rows = read_table()
    for device in list(core.PARTS.values()) + [name for pair in core.TAILS.values() for name in pair]:
        assert device in rows


@pytest.mark.parametrize("old, new, words", [
    ("main_pair,ring,npn13G2,4,,,,,,,hbt_pair_nx2,2,", "main_pair,ring,npn13G2,4,,,,,,,hbt_pair_nx2,3,", "Nx 2 against 3"),
    ("ring_load,ring,rppd,4,,1.47,", "ring_load,ring,rppd,4,,1.6,", "unit 1 x 1.47 um"),
    ("node_cap,ring,cap_cmim,8,,1.5,,,,,mim_node,,1.5,4", "node_cap,ring,cap_cmim,8,,1.5,,,,,mim_node,,1.5,6", "4 units against 6"),
    ("buffer_load,buffer,rppd,1,,2.415,,,,,rppd_buffer,,1.0,2", "buffer_load,buffer,rppd,1,,2.415,,,,,rppd_buffer,,1.0,4",
     "2 units against 4"),
    ("main_ref,main,sg13_lv_nmos,1,64.25,", "main_ref,main,sg13_lv_nmos,1,32.125,", "ratio"),
    ("latch_tail,latch,sg13_lv_nmos,4,", "latch_tail,latch,sg13_lv_nmos,3,", "counts 3"),
    ("main_pair,ring,npn13G2,4,,,,,,,hbt_pair_nx2", "main_pair,ring,npn13G2,4,,,,,,,hbt_pair_nx9", "no case"),
    ("buffer_ref,buffer,sg13_lv_nmos,1,28.125,1.3,1.5,mos_ss,-40,buffer_tail,tail_mirror_buffer",
     "buffer_ref,buffer,sg13_lv_nmos,1,28.125,1.3,1.5,mos_ss,-40,buffer_tail,tail_mirror_latch", "one cell"),
])
def test_table_and_case_disagree(tmp_path, old, new, words):
    with pytest.raises(core.CoreError, match=re.escape(words)):
        core.resolve(_edited(tmp_path, old, new), CASES)


@pytest.mark.parametrize("old, new, words", [
    ("id_out_ua = 128.5", "id_out_ua = 129", "129 uA per output against 128.5 uA"),
    ("name = \"tail_mirror_main\"   # reference half a tail\nid_out_ua = 128.5\nl_um = 3.2",
     "name = \"tail_mirror_main\"   # reference half a tail\nid_out_ua = 128.5\nl_um = 3.0", "l_um 3.0 against 3.2"),
    ("l_um = 3.2\nic = 3.3", "l_um = 3.2\nic = 2.9", "tail width"),
    ("units_out = 16\nunits_ref = 2\nrows = 6", "units_out = 16\nunits_ref = 4\nrows = 4", "ratio 1:4 against 1:8"),
])
def test_case_and_table_disagree(tmp_path, old, new, words):
    folder = tmp_path / "cases"
    folder.mkdir()
    for path in CASES.glob("*.toml"):
        text = path.read_text()
        if path.name == "tail_mirror.toml":
            assert old in text
            text = text.replace(old, new, 1)
        (folder / path.name).write_text(text)
    with pytest.raises(core.CoreError, match=re.escape(words)):
        core.resolve(TABLE, folder)


def test_core_needs_every_part(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text("".join(line + "\n" for line in TABLE.read_text().splitlines() if not line.startswith("node_cap")))
    with pytest.raises(core.CoreError, match="no node_cap row"):
        core.resolve(path, CASES)


@pytest.mark.parametrize("old, new, words", [
    ("hbt_pair_nx2,2,", "hbt_pair_nx2,two,", "unparsed"),
    ("ring_load,ring,rppd,4,,1.47,", "ring_load,ring,rppd,4,,,", "unparsed"),
    ("ring_load,ring,rppd,", "ring_load,ring,rpnd,", "unknown model"),
    ("ring_load,ring,rppd,4,,1.47,,,,,rppd_ring,", "ring_load,ring,rppd,4,,1.47,,,,,,", "names no cell"),
    ("unit_of,cell,nx", "unit_of,cell,emitters", "header"),
])
def test_garbled_part_rows(tmp_path, old, new, words):
    with pytest.raises(SizingError, match=words):
        read_table(_edited(tmp_path, old, new))


def test_missing_case_folder(tmp_path):
    with pytest.raises(core.CoreError, match="missing"):
        core.resolve(TABLE, tmp_path / "none")


# BENCH TEXT
def test_bench_probes_every_unit_of_one_tail():
    params = core.resolve()
    text = bench.deck(params)
    for line, (_, role, _) in bench.LINES.items():
        count = params["parts"][role]["units"]["OUT1"]
        assert len(re.findall(rf"^\.save @n\.xdut\.x{line}_line\.xtails\.xmout1_\d+\.nsg13_lv_nmos\[ids\]$", text,
                              re.M)) == count


def test_with_params_sets_one_line():
    text = study.with_params(bench.deck(core.resolve()), ix=0.5)
    assert re.search(r"^\.param ix = 0\.5\s", text, re.M)
    with pytest.raises(study.StudyError, match="no single .param nothing"):
        study.with_params(text, nothing=1)


def test_figures_need_frequency_and_stopped():
    assert study.figures("f_ghz = 2.5\nstopped = 0\nswing_mvpp = 610\n")["swing_mvpp"] == 610
    with pytest.raises(study.StudyError):
        study.figures("f_ghz = 2.5\n")
    with pytest.raises(study.StudyError):
        study.figures("")


@pytest.mark.parametrize("sweep, point", [
    ([(0.7, False), (0.72, True), (0.74, True)], 0.72),
    ([(0.74, True), (0.72, True), (0.7, False)], 0.72),
    ([(0.7, False), (0.72, False)], None),
])
def test_stop_point_in_both_orders(sweep, point):
    assert study.stop_point(sweep) == point


def test_corners_of_the_signoff_configuration():
    found = study.corners()
    assert set(found) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert found["ss_cold"] == {"sections": {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs"},
                                "vdd": 1.08, "temp": -40}
    assert found["tt"]["sections"]["hbt"] == "hbt_typ"


def test_corners_need_a_configuration_with_corners(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('[[cell]]\nname = "vco"\n')
    with pytest.raises(study.StudyError, match="names no corner"):
        study.corners(empty)


# RING RUNS
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return study.netlist(core.resolve(), tmp_path_factory.mktemp("vco_core"))


def _crossing_times(time, value):
    """Rising zero crossings by linear interpolation between samples."""
    index = np.nonzero((value[:-1] <= 0) & (value[1:] > 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


@pytest.fixture(scope="module")
def ring_at_tt(tmp_path_factory, netlist):
    """One run at tt and Ix = 0 with its waveforms written out: the figures and (time, columns)."""
    folder = tmp_path_factory.mktemp("ring") / "run"
    params = core.resolve()
    job = study.job({}, params, netlist, study.corners()["tt"], folder, ix=0.0)
    job["deck"] = bench.deck(params, wrdata="waves.txt")
    result = study._run(job)
    assert "error" not in result and result["stopped"] == 0
    return result, read_wrdata(folder / "waves.txt", 4 + params["stages"])


def _cycles(time, difference):
    crossings = _crossing_times(time, difference)
    crossings = crossings[crossings >= bench.START_NS * 1e-9]
    return crossings, (time >= crossings[0]) & (time <= crossings[-1])


def test_frequency_against_interpolated_crossings(ring_at_tt):
    result, (time, columns) = ring_at_tt
    crossings, _ = _cycles(time, columns[0])
    slope = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    assert len(crossings) > 20
    assert result["f_ghz"] == pytest.approx(1e-9 / slope, rel=0.003)


def test_swing_and_lowest_drain_against_the_waveform(ring_at_tt):
    result, (time, columns) = ring_at_tt
    _, inside = _cycles(time, columns[0])
    output = columns[1][inside]
    assert result["swing_mvpp"] == pytest.approx((output.max() - output.min()) * 1e3, rel=0.01)
    stage = columns[0][inside]
    assert result["swing1_mvpp"] == pytest.approx((stage.max() - stage.min()) * 1e3, rel=0.01)
    lowest = min(column[inside].min() for column in columns[3:-1])
    assert result["vds_main_mv"] == pytest.approx(lowest * 1e3, rel=0.01)


def test_mean_tail_current_against_the_waveform(ring_at_tt):
    result, (time, columns) = ring_at_tt
    _, inside = _cycles(time, columns[0])
    current = columns[2][inside]
    span = time[inside]
    mean = np.sum((current[1:] + current[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0])
    assert result["imain_ua"] == pytest.approx(mean * 1e6, rel=0.005)


def test_set_currents_by_hand(ring_at_tt):
    # At tt the 1/R scaling is 1, so each set value is the bench's tt current times the drawn ratio over it.
    # The bench's PMOS mirror at L = 0.5 um gives its output, near VDD - 0.38 V, 3 to 3.5 % less than its
    # diode carries.
    result, _ = ring_at_tt
    assert result["imain_set_ua"] == pytest.approx(bench.ITOT_UA, rel=0.05)
    assert result["ibuf_set_ua"] == pytest.approx(bench.IBUF_UA, rel=0.05)
    assert abs(result["ilatch_set_ua"]) < 0.01


def test_mean_tail_current_against_an_operating_point(ring_at_tt, netlist, tmp_path):
    # One main tail's current at the run's mean gate and drain voltages, from a DC operating point of the
    # tail group alone, against the bench's mean over whole cycles. The tail stays in saturation at tt,
    # where its current is close to linear in VDS, so the two agree to well under 1 %.
    result, (time, columns) = ring_at_tt
    _, inside = _cycles(time, columns[0])
    span = time[inside]

    def mean(column):
        values = column[inside]
        return np.sum((values[1:] + values[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0])

    params = core.resolve()
    drains = [mean(column) for column in columns[3:-1]]
    cell = f"{params['parts']['main_tails']['cell']}_split"
    units = params["parts"]["main_tails"]["units"]["OUT1"]
    probe = " + ".join(f"@n.xtails.xmout1_{k}.nsg13_lv_nmos[ids]" for k in range(1, units + 1))
    assert len(drains) == 4
    lines = ["main tail operating point", f"VLINE line 0 {mean(columns[-1]):.6f}", "VREF ref 0 0.3"]
    lines += [f"VD{k} d{k} 0 {drain:.6f}" for k, drain in enumerate(drains, 1)]
    lines += [f"XTAILS line ref {' '.join(f'd{k}' for k in range(1, len(drains) + 1))} 0 {cell}",
              ".control", "op", f"let itail_ua = ({probe}) * 1e6", 'echo "itail_ua = $&itail_ua"', ".endc", ".end"]
    deck = schematic_deck("\n".join(lines) + "\n", [netlist])
    run_deck(deck, tmp_path / "op")
    found = re.search(r"^itail_ua = (\S+)", (tmp_path / "op" / "ngspice.log").read_text(), re.M)
    assert result["imain_ua"] == pytest.approx(float(found.group(1)), rel=0.01)


def test_latched_ring_prints_zero(tmp_path, netlist):
    job = study.job({}, core.resolve(), netlist, study.corners()["tt"], tmp_path / "run", ix=STOPPED_IX)
    result = study._run(job)
    assert "error" not in result
    assert result["f_ghz"] == 0 and result["stopped"] == 1


# MAIN-TAIL TRADE
@pytest.fixture(scope="module")
def base_tail():
    from ovate_cells.vco.tails import read_sizing, tail_pair_sigma
    devices = read_sizing()
    return devices["main_tail"].size, tail_pair_sigma(devices["main_tail"].size, devices["main_ref"].size)


@pytest.mark.parametrize("target_f", [0.12e-12, 0.2e-12])
def test_trade_candidate_holds_share_and_drain(tmp_path, base_tail, target_f):
    from ovate_cells.vco import trade
    base, share = base_tail
    found = trade.candidate(target_f, share, base, tmp_path)
    assert found.sigma == pytest.approx(share, rel=0.02)
    assert found.drain_cap_f == pytest.approx(target_f, rel=0.03)
    assert found.tail.ng % (2 * trade.UNIT_FINGERS) == 0 and found.reference.ng * 2 == found.tail.ng


def test_trade_candidate_out_of_reach(tmp_path, base_tail):
    from ovate_cells.vco import trade
    base, share = base_tail
    with pytest.raises(SizingError, match="holds"):
        trade.candidate(0.2e-12, share / 3, base, tmp_path)


def test_main_tail_case_resolves_to_whole_units(base_tail):
    from ovate_cells.cells.tail_mirror.params import resolve as resolve_mirror
    base, _ = base_tail
    params = resolve_mirror(study.main_tail_case(base))
    assert params["units"]["OUT1"] == 2 * params["units"]["IREF"] == base.ng // 2
    assert params["w_unit_um"] * params["units"]["OUT1"] == pytest.approx(base.w_um, rel=0.02)


def test_bench_writer_needs_the_parameters(tmp_path, capsys):
    assert bench.main([str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_core_writer_stops_on_a_bad_table(tmp_path, capsys):
    path = _edited(tmp_path, "hbt_pair_nx2,2,", "hbt_pair_nx2,3,")
    assert core.main(["--table", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "Nx 2 against 3" in capsys.readouterr().err
    assert not (tmp_path / "out" / "vco_core.json").exists()

import re

import pytest

from conftest import ROOT
from ovate_cells.cells.cases import load_cases
from ovate_cells.cells.tail_mirror.bench import TAIL_VDS_LOW_V
from ovate_cells.cells.tail_mirror.bench import deck as mirror_bench
from ovate_cells.sizing.ngspice import SimulationError, run_deck

FIGURE = re.compile(r"^(ratio_error\w*) = (\S+)$", re.M)
ID_REF_A = 50e-6
RATIO = 2
R_REF_OHM = 10e3
NAN = "1e308*10 - 1e308*10"


def mirror(cell, outputs):
    ports = [f"OUT{k}" for k in range(1, outputs + 1)]
    units = {"IREF": 2}
    units.update({port: 2 * RATIO for port in ports})
    return {"cell": cell, "kind": "tail_mirror", "ports": ["IREF"] + ports + ["VSS"],
            "id_ref_a": ID_REF_A, "units": units}


def stub(cell, errors, r_out_ohm=None):
    ports = " ".join(f"OUT{k}" for k in range(1, len(errors) + 1))
    lines = [f".subckt {cell} IREF {ports} VSS", f"RREF IREF VSS {R_REF_OHM:g}"]
    for k, error in enumerate(errors, 1):
        lines.append(f"IOUT{k} OUT{k} VSS {ID_REF_A * RATIO * (1 + error):.12g}")
        if r_out_ohm:
            lines.append(f"ROUT{k} OUT{k} VSS {r_out_ohm:g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines)


def stub_deck(resolved, stubs):
    title, body = mirror_bench(resolved).split("\n", 1)
    return "\n".join([title, ".param vdd=1.2", *stubs, body])


def figures(run_dir):
    return [(name, float(value)) for name, value in FIGURE.findall((run_dir / "ngspice.log").read_text())]


# WORST OF
@pytest.mark.parametrize("errors", [(0.005, 0.02), (0.02, 0.005)])
def test_worst_output_in_both_orders(run_dir, errors):
    run_deck(stub_deck([mirror("stub", 2)], [stub("stub", errors)]), run_dir)
    assert figures(run_dir) == [("ratio_error_pct", pytest.approx(2, rel=1e-6)),
                                ("ratio_error_low_vds_pct", pytest.approx(2, rel=1e-6))]


def test_exact_outputs(run_dir):
    run_deck(stub_deck([mirror("stub", 4)], [stub("stub", [0, 0, 0, 0])]), run_dir)
    assert figures(run_dir) == [("ratio_error_pct", pytest.approx(0, abs=1e-9)),
                                ("ratio_error_low_vds_pct", pytest.approx(0, abs=1e-9))]


def test_outputs_held_at_both_drain_voltages(run_dir):
    r_out_ohm = 1e6
    run_deck(stub_deck([mirror("stub", 2)], [stub("stub", [0, 0], r_out_ohm)]), run_dir)
    at_reference = ID_REF_A * R_REF_OHM / r_out_ohm / (ID_REF_A * RATIO) * 100
    at_tail = TAIL_VDS_LOW_V / r_out_ohm / (ID_REF_A * RATIO) * 100
    assert figures(run_dir) == [("ratio_error_pct", pytest.approx(at_reference, rel=1e-6)),
                                ("ratio_error_low_vds_pct", pytest.approx(at_tail, rel=1e-6))]


def test_figures_for_every_mirror(run_dir):
    resolved = [mirror("stub_a", 2), mirror("stub_b", 3)]
    run_deck(stub_deck(resolved, [stub("stub_a", [0.01, 0]), stub("stub_b", [0, 0, -0.03])]), run_dir)
    assert [value for _, value in figures(run_dir)] == pytest.approx([1, 1, 3, 3], rel=1e-6)


# NOT A NUMBER
# ngspice 45 rejects a NaN source value and fails the operating point on a NaN node, so no
# circuit can hand the control block a NaN current. The meter reading is replaced instead.
@pytest.mark.parametrize("meter, output", [("VMEAS", "OUT1"), ("VMEASLOW", "OUT2")])
def test_nan_error_stops_the_run(run_dir, meter, output):
    deck = stub_deck([mirror("stub", 2)], [stub("stub", [0.005, 0.02])])
    reading = f"i({meter}_1_{output})"
    assert deck.count(reading) == 1
    deck = deck.replace(reading, "nan_current").replace("\nop\n", f"\nop\nlet nan_current = {NAN}\n")
    with pytest.raises(SimulationError):
        run_deck(deck, run_dir)
    log = (run_dir / "ngspice.log").read_text()
    assert re.search(rf"^ERROR: stub {output} ratio error .* is not a number$", log, re.M)
    assert figures(run_dir) == []


def test_missing_cell(run_dir):
    with pytest.raises(SimulationError):
        run_deck(stub_deck([mirror("stub", 2)], []), run_dir)


# RENDERED DECK
def test_mirror_bench_needs_a_mirror():
    with pytest.raises(ValueError, match="no tail mirror"):
        mirror_bench([{"cell": "hbt_pair_nx1", "kind": "hbt_pair", "ports": ["C1", "C2", "B1", "B2", "E", "VSS"]}])


def test_low_drain_voltage_named_once():
    deck = mirror_bench(load_cases(ROOT / "tests" / "cases" / "primitives"))
    value = f"{TAIL_VDS_LOW_V:g}"
    assert value == "0.17"
    assert len(re.findall(rf"(?<![\w.]){re.escape(value)}(?![\w.])", deck)) == 1
    assert f".param tail_vds_low = {value}" in deck.splitlines()
    assert deck.startswith("Tail mirror ratio bench\n")
    assert "set num_threads=1" in deck.splitlines()
    assert not re.search(r"\bm\s*=", deck, re.I)

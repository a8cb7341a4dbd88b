import re

import pytest

from ovate_cells.sizing.ngspice import ITERATION_LIMITS, SimulationError, bounded, run_deck

RC = """* rc low-pass
V1 in 0 pulse(0 1 0 1n 1n 50n 100n)
R1 in out 1k
C1 out 0 1p
.control
{analysis}
print length(v(out))
.endc
.end
"""

# The current flips with the sign of v(a) - 0.5, so no node voltage satisfies KCL.
NO_SOLUTION = """* no operating point
R1 a 0 1
B1 a 0 I = v(a) > 0.5 ? 1 : -1
.control
op
print v(a)
.endc
.end
"""


def points(run_dir):
    found = re.search(r"^length\(v\(out\)\) = (\S+)", (run_dir / "ngspice.log").read_text(), re.M)
    assert found, "ngspice printed no point count"
    return int(float(found.group(1)))


# RUNS WITHIN THEIR COUNTS
def test_operating_point_passes(run_dir):
    folder = run_deck(RC.format(analysis="op"), run_dir)
    assert folder == run_dir
    assert points(run_dir) == 1
    lines = (run_dir / "deck.sp").read_text().splitlines()
    assert lines[:2] == ["* rc low-pass", ".options itl1=100 itl2=50 itl4=10"]
    assert lines[lines.index(".control") + 1] == "stop after 100001"


# dc V1 0 1 0.01 holds 101 points
@pytest.mark.parametrize("limit, ok", [(100, False), (101, True), (102, True)])
def test_sweep_at_its_point_count(limit, ok, run_dir):
    deck = RC.format(analysis="dc V1 0 1 0.01")
    if ok:
        run_deck(deck, run_dir, point_limit=limit)
        assert points(run_dir) == 101
        return
    with pytest.raises(SimulationError, match=f"went past its limit of {limit} points in {re.escape(str(run_dir))}"):
        run_deck(deck, run_dir, point_limit=limit)
    assert points(run_dir) == limit + 1


# RUNS PAST THEIR COUNTS
def test_transient_past_its_point_count_fails(run_dir):
    # 10 us in steps of at most 1 ns takes more than 10000 time points
    with pytest.raises(SimulationError, match=f"went past its limit of 1000 points in {re.escape(str(run_dir))}"):
        run_deck(RC.format(analysis="tran 1n 10u 0 1n"), run_dir, point_limit=1000)
    assert points(run_dir) == 1001


def test_stop_holds_after_reset(run_dir):
    analysis = "dc V1 0 1 0.1\nreset\ndc V1 0 1 0.001"
    assert bounded(RC.format(analysis=analysis), 20).splitlines().count("stop after 21") == 2
    with pytest.raises(SimulationError, match="went past its limit of 20 points"):
        run_deck(RC.format(analysis=analysis), run_dir, point_limit=20)
    assert points(run_dir) == 21


def test_no_solution_fails_on_the_iteration_limits(run_dir):
    limits = ", ".join(f"{name} {value}" for name, value in ITERATION_LIMITS.items())
    with pytest.raises(SimulationError) as error:
        run_deck(NO_SOLUTION, run_dir)
    message = str(error.value)
    assert message.startswith(f"ngspice found no solution within its iteration limits ({limits}) in {run_dir}: ")
    assert "timestep too small" in message.lower()


# RUNS THAT CANNOT START
def test_deck_without_control_section_fails(run_dir):
    with pytest.raises(SimulationError, match="no .control section"):
        run_deck("* rc\nR1 a 0 1k\n.op\n.end\n", run_dir)
    assert not run_dir.exists()


def test_missing_ngspice_fails(run_dir, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck(RC.format(analysis="op"), run_dir)

import argparse
from dataclasses import dataclass, replace
from pathlib import Path

from ..sizing.core import GRID_UM, SizingError, size_mos
from ..sizing.operating_point import simulate
from .tails import TABLE, read_sizing, tail_pair_sigma

TARGETS_F = (0.12e-12, 0.16e-12, 0.2e-12)   # main-tail drain capacitance that the top of the span may carry
TAIL_VDS_V = 0.17           # static tail node at ss_cold
L_RANGE_UM = (0.5, 10.0)
UNIT_FINGERS = 2            # a unit of the drawn mirror shares one drain between two fingers


@dataclass(frozen=True)
class Candidate:
    target_f: float
    tail: object
    reference: object
    sigma: float
    drain_cap_f: float


def pair(l_um, ic, base):
    """Main tail and its half-size reference at the table's current, section and temperature, in fingers that
    two-finger units of a 1:2 mirror divide."""
    tail = size_mos(base.id_a, l_um, ic, model=base.model, section=base.section, temp_c=base.temp_c,
                    fingers_multiple=UNIT_FINGERS * 2)
    reference = replace(tail, id_a=tail.id_a / 2, ng=tail.ng // 2)
    return tail, reference


def _width_at(l_um, width_um, base):
    """The IC that gives a width at one L, from IC = ID L / (I0 W), then the pair drawn there."""
    ic = base.id_a * l_um / (base.i0_a * width_um)
    for _ in range(3):
        tail, reference = pair(l_um, ic, base)
        ic *= tail.w_um / width_um
    return pair(l_um, ic, base)


def candidate(target_f, share, base, run_dir):
    """The main tail whose drain holds target_f at the static tail node and whose pair gives share."""
    probe = simulate(base, TAIL_VDS_V, Path(run_dir) / "probe")
    per_um = probe.drain_cap_f / base.w_um
    width = target_f / per_um

    # sigma falls as L grows at a fixed width, since IC rises with L; bisect on the drawing grid
    low, high = (round(value / GRID_UM) for value in L_RANGE_UM)
    while high - low > 1:
        middle = (low + high) // 2
        tail, reference = _width_at(middle * GRID_UM, width, base)
        if tail_pair_sigma(tail, reference) > share:
            low = middle
        else:
            high = middle
    l_um = round(high * GRID_UM, 6)
    tail, reference = _width_at(l_um, width, base)
    if tail_pair_sigma(tail, reference) > share * 1.02:
        raise SizingError(f"no L up to {L_RANGE_UM[1]} um holds {share * 100:.3f} % at {target_f * 1e15:.0f} fF")
    point = simulate(tail, TAIL_VDS_V, Path(run_dir) / f"drain_{target_f * 1e15:.0f}")
    return Candidate(target_f, tail, reference, tail_pair_sigma(tail, reference), point.drain_cap_f)


def candidates(table=TABLE, run_dir="build/vco/trade"):
    devices = read_sizing(table)
    base = devices["main_tail"].size
    share = tail_pair_sigma(base, devices["main_ref"].size)
    return share, [candidate(target, share, base, Path(run_dir) / f"c{k}") for k, target in enumerate(TARGETS_F)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="main-tail sizes by drain capacitance at the mismatch share")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--run-dir", default="build/vco/trade")
    args = parser.parse_args(argv)
    share, found = candidates(args.table, args.run_dir)
    print(f"MAIN TAIL CANDIDATES at the table's point, tail and reference held to {share * 100:.3f} %")
    for item in found:
        tail = item.tail
        print(f"  target {item.target_f * 1e15:4.0f} fF: L {tail.l_um:4.2f} um  IC {tail.ic:5.2f}  "
              f"W {tail.w_um:7.2f} ({tail.ng} x {tail.w_finger_um:.2f})  area {tail.gate_area_um2:6.0f} um2  "
              f"VDSAT {tail.vdsat_v * 1e3:4.0f} mV  sigma {item.sigma * 100:5.3f} %  drain {item.drain_cap_f * 1e15:5.1f} fF")


if __name__ == "__main__":
    main()

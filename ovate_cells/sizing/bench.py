import argparse
import itertools
import sys
import time
from pathlib import Path

import numpy as np

from .core import SizingError, size_mos
from ..kit import MOS_SECTIONS, KitError
from .mismatch import mirror_sigma
from .monte_carlo import mirror_monte_carlo
from .ngspice import SimulationError
from .npn import NpnError, npn_point
from .operating_point import simulate

AGREEMENT_POINTS = (("mos_tt", 27.0, 1.0), ("mos_tt", 27.0, 5.0), ("mos_ss", -40.0, 3.2), ("mos_tt", 27.0, 0.13),
                    ("mos_ff", 85.0, 0.13))
AGREEMENT_IC = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0)


def queries(count):
    rng = np.random.default_rng(7)
    models = itertools.cycle(("sg13_lv_nmos", "sg13_lv_pmos"))
    sections = itertools.cycle(MOS_SECTIONS)
    for _ in range(count):
        yield dict(id_a=float(rng.uniform(20e-6, 500e-6)), l_um=float(rng.choice((0.5, 1.0, 2.0, 3.2, 5.0))),
                   ic=float(rng.uniform(0.1, 10.0)), model=next(models), section=next(sections),
                   temp_c=float(rng.choice((-40.0, 27.0, 85.0))))


def timing(count, run_dir):
    points = list(queries(count))
    size_mos(**points[0])
    start = time.perf_counter()
    for point in points:
        size_mos(**point)
    sizing = time.perf_counter() - start

    start = time.perf_counter()
    simulate(size_mos(**points[0]), 0.6, run_dir)
    spice = time.perf_counter() - start
    return [f"{count} sizing queries: {sizing:.2f} s ({sizing / count * 1e6:.0f} us each)",
            f"one ngspice operating point (sweep, bias and op): {spice * 1e3:.0f} ms, "
            f"as long as {spice / (sizing / count):.0f} queries"]


def agreement(run_root):
    """The relations against the model's operating point, 20 uA at |VDS| = 0.6 V, on the drawn fingers.

    fTi is printed from the table, from the paper's relation and from PSP, in that order.
    """
    lines = ["| Device | Section, T, L | IC | gm/ID table / EKV / PSP | VDSAT EKV / PSP vdss | gain table / PSP "
             "| fTi table / paper / PSP |",
             "|---|---|---|---|---|---|---|"]
    for model, (section, temp_c, l_um), ic in itertools.product(("sg13_lv_nmos", "sg13_lv_pmos"), AGREEMENT_POINTS,
                                                               AGREEMENT_IC):
        label = f"| {model} | {section}, {temp_c:g} °C, {l_um:g} µm | {ic:g} |"
        try:
            size = size_mos(20e-6, l_um, ic, model=model, section=section, temp_c=temp_c)
        except SizingError as error:
            lines.append(f"{label} not drawn: {error} | | | | |")
            continue
        point = simulate(size, 0.6, Path(run_root) / f"{model}_{section}_{temp_c:g}_{l_um:g}_{ic:g}")
        lines.append(f"{label} {size.gm_over_id:.2f} / {size.ekv_gm_over_id:.2f} / {point.gm_over_id:.2f} | "
                     f"{size.vdsat_v * 1e3:.0f} / {point.vdsat_v * 1e3:.0f} mV | "
                     f"{size.intrinsic_gain:.1f} / {point.gm_s / point.gds_s:.1f} | "
                     f"{_frequencies(size.fti_hz, size.paper_fti_hz, point.fti_hz)} |")
    return lines


def _frequencies(*values_hz):
    scale, unit = (1e9, "GHz") if values_hz[-1] >= 1e9 else (1e6, "MHz")
    return " / ".join(f"{value / scale:.3g}" for value in values_hz) + f" {unit}"


def monte_carlo(run_root, runs=40):
    lines = []
    for section, temp_c in (("mos_tt", 27.0), ("mos_ss", -40.0)):
        size = size_mos(50e-6, 1.0, 1.0, section=section, temp_c=temp_c)
        samples = mirror_monte_carlo(size, size, Path(run_root) / f"mirror_{section}_{temp_c:g}", runs)
        expected = mirror_sigma(size.model, size.gm_over_id, size.w_um, size.w_um, size.l_um)
        lines.append(f"1:1 mirror, 50 uA, L = 1 um, IC 1, {section} {temp_c:g} C: {runs}-sample sigma "
                     f"{samples.std(ddof=1) * 100:.3f} %, module {expected * 100:.3f} %")
    return lines


def npn_figures():
    cold = npn_point(500e-6, 1, "hbt_wcs", -40.0)
    lines = [f"npn13G2 Nx 1, 500 uA, hbt_wcs, -40 C: VBE {cold.vbe_v:.4f} V"]
    for temp_c in (-40.0, 27.0, 85.0):
        steps = [npn_point(ic, 1, "hbt_typ", temp_c).vbe_v - npn_point(ic, 2, "hbt_typ", temp_c).vbe_v
                 for ic in (10e-6, 100e-6, 500e-6)]
        lines.append(f"npn13G2 hbt_typ {temp_c:g} C, VBE of Nx 1 over Nx 2 at 10, 100 and 500 uA: "
                     + ", ".join(f"{step * 1e3:.1f}" for step in steps) + " mV")
    for current in (10e-6, 1e-3):
        point = npn_point(current, 1, "hbt_typ", 27.0)
        lines.append(f"npn13G2 Nx 1, {current * 1e6:g} uA, hbt_typ, 27 C: gm / (IC/UT) {point.gm_ut_over_ic:.3f}, "
                     f"fT {point.ft_hz / 1e9:.0f} GHz, beta {point.beta:.0f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing queries against ngspice: time, agreement and mismatch")
    parser.add_argument("--count", type=int, default=10000)
    parser.add_argument("--run-dir", default="build/sizing/bench")
    args = parser.parse_args(argv)
    try:
        for line in (timing(args.count, Path(args.run_dir) / "timing") + [""]
                     + agreement(Path(args.run_dir) / "agreement") + [""]
                     + monte_carlo(Path(args.run_dir) / "monte_carlo") + [""] + npn_figures()):
            print(line)
    except (SimulationError, SizingError, NpnError, KitError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

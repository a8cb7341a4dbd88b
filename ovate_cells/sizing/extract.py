import argparse
import csv
import itertools
import os
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from ..kit import FINGER_MAX_UM, FINGER_MIN_UM, L_MAX_UM, L_MIN_UM
from .core import COLUMNS, VA_IC
from ..kit import MOS_MODELS, MOS_SECTIONS, check_model, check_section
from .ngspice import SimulationError, read_wrdata, run_deck, write_generated_table
from .physics import thermal_voltage

LENGTHS_UM = (L_MIN_UM, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, L_MAX_UM)
FINGER_WIDTHS_UM = (FINGER_MIN_UM, 0.5, 1.0, 2.0, 5.0, FINGER_MAX_UM)
TEMPERATURES_C = (-40.0, 27.0, 85.0)
SWEEP_FINGERS = 2
SWEEP_START = -0.3          # below 0 V, where the steepest slope lies at fast and hot corners
SWEEP_STOP = 1.2
SWEEP_STEP = 0.002
SWEEP_VDS = 0.6
SWEEP_VDS_STEP = 0.1        # second sweep for the output conductance
TABLE = Path(__file__).parent / "tables" / "mos_i0_n.csv"
METHOD = ("two VGS sweeps from -0.3 to 1.2 V (2 mV steps) of a two-finger device at |VDS| = 0.6 and 0.7 V; "
          "n from the steepest subthreshold slope, I0 the median of ID/(IC W/L) over 0.3 < IC < 3 "
          "with IC from the EKV gm/ID relation, VA = ID/gds at IC 0.1, 1 and 10, "
          "ioff the drain current per square at VGS = 0 and |VDS| = 0.6 V")


def polarity(model):
    return 1 if MOS_MODELS[model] == "nmos" else -1


def sweep_deck(model, section, temp_c, l_um, w_finger_um, ng=SWEEP_FINGERS):
    sign = polarity(model)
    probe = "-i(VD)" if sign > 0 else "i(VD)"
    return f"""* {model} vgs sweep
.lib cornerMOSlv.lib {section}
XM1 d g 0 0 {model} w={w_finger_um * ng:.4f}u l={l_um}u ng={ng}
VD d 0 {sign * SWEEP_VDS}
VG g 0 0
.option temp={temp_c} tnom=27
.control
set num_threads=1
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata sweep.txt {probe}
alter VD {sign * (SWEEP_VDS + SWEEP_VDS_STEP)}
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata sweep_vds.txt {probe}
.endc
.end
"""


def fit_i0_n(vgs, drain_current, w_over_l, temp_c):
    """I0 (A) and n from one sweep, VGS oriented so that the device turns on as it rises.

    n comes from the steepest subthreshold slope. IC at each bias follows from
    the EKV relation gm/ID * n * UT = 2 / (1 + sqrt(1 + 4 IC)), and I0 is the
    median of ID / (IC * W/L) over the points with 0.3 < IC < 3.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    if len(vgs) < 20 or len(current) != len(vgs):
        raise SimulationError("sweep has too few points")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise SimulationError("sweep has a non-positive or non-finite drain current")
    if np.any(np.diff(vgs) <= 0):
        raise SimulationError("sweep VGS does not rise monotonically")

    ut = thermal_voltage(temp_c)
    gm_over_id = np.gradient(np.log(current), vgs)
    n = 1.0 / (ut * gm_over_id.max())

    ratio = np.clip(gm_over_id * n * ut, 1e-6, 1.0)
    ic = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0
    moderate = (ic > 0.3) & (ic < 3.0)
    if moderate.sum() < 5:
        raise SimulationError("sweep does not cover moderate inversion")
    i0 = float(np.median(current[moderate] / (ic[moderate] * w_over_l)))
    return i0, float(n)


def early_voltages(vgs, current, current_vds, i0, w_over_l):
    """VA = ID / gds at each IC of VA_IC, from two sweeps SWEEP_VDS_STEP apart."""
    current = np.asarray(current)
    gds = (np.asarray(current_vds) - current) / SWEEP_VDS_STEP
    ic = current / (i0 * w_over_l)
    if ic.max() < VA_IC[-1] or ic.min() > VA_IC[0]:
        raise SimulationError(f"sweep covers IC {ic.min():.3g} to {ic.max():.3g}, not {VA_IC[0]} to {VA_IC[-1]}")
    used = (ic > VA_IC[0] / 2) & (ic < VA_IC[-1] * 2)
    if np.any(gds[used] <= 0):
        raise SimulationError("output conductance is not positive between IC 0.05 and 20")
    early = current[used] / gds[used]
    return [float(np.interp(np.log(target), np.log(ic[used]), early)) for target in VA_IC]


def extract(model, section, temp_c, l_um, run_dir, w_finger_um=FINGER_WIDTHS_UM[-1]):
    """One table row from two ngspice sweeps."""
    check_model(model)
    check_section(section)
    folder = run_deck(sweep_deck(model, section, temp_c, l_um, w_finger_um), run_dir)
    vgs, (current,) = read_wrdata(folder / "sweep.txt", 1)
    _, (current_vds,) = read_wrdata(folder / "sweep_vds.txt", 1)
    if len(current_vds) != len(current):
        raise SimulationError(f"the two sweeps in {folder} differ in length")

    # pmos sweeps run downwards
    vgs = polarity(model) * vgs
    order = np.argsort(vgs)
    vgs, current, current_vds = vgs[order], current[order], current_vds[order]

    w_over_l = w_finger_um * SWEEP_FINGERS / l_um
    i0, n = fit_i0_n(vgs, current, w_over_l, temp_c)
    early = early_voltages(vgs, current, current_vds, i0, w_over_l)
    ioff = float(np.interp(0.0, vgs, current)) / w_over_l
    return {"model": model, "section": section, "temp_c": f"{temp_c:g}", "l_um": f"{l_um:g}",
            "w_finger_um": f"{w_finger_um:g}", "n": f"{n:.4f}", "i0_ua": f"{i0 * 1e6:.4f}",
            "va_ic0.1_v": f"{early[0]:.4g}", "va_ic1_v": f"{early[1]:.4g}", "va_ic10_v": f"{early[2]:.4g}",
            "ioff_pa_sq": f"{ioff * 1e12:.4g}"}


def _extract_point(job):
    model, section, temp_c, l_um, w_finger_um, run_root = job
    run_dir = Path(run_root) / f"{model}_{section}_{temp_c:g}_{l_um:g}_{w_finger_um:g}"
    return extract(model, section, temp_c, l_um, run_dir, w_finger_um)


def write_table(rows, path=TABLE):
    write_generated_table(path, "ovate_cells.sizing.extract", METHOD, COLUMNS, rows)


def summary(path=TABLE, l_um=1.0, w_finger_um=FINGER_MAX_UM):
    """Markdown table of one L and finger width over every model, section and temperature."""
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    lines = ["| Model | Section | T (°C) | n | I0 (µA) | VA at IC 0.1 / 1 / 10 (V) | Off current (nA/square) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if float(row["l_um"]) == l_um and float(row["w_finger_um"]) == w_finger_um:
            lines.append(f"| {row['model']} | {row['section']} | {row['temp_c']} | {float(row['n']):.3f} | "
                         f"{float(row['i0_ua']):.3f} | {float(row['va_ic0.1_v']):.3g} / {float(row['va_ic1_v']):.3g} / "
                         f"{float(row['va_ic10_v']):.3g} | {float(row['ioff_pa_sq']) / 1e3:.3g} |")
    if len(lines) == 2:
        raise SimulationError(f"{path} holds no row at L = {l_um} um, finger {w_finger_um} um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract I0, n, VA and leakage from ngspice sweeps")
    parser.add_argument("--model", action="append", choices=sorted(MOS_MODELS))
    parser.add_argument("--section", action="append", choices=MOS_SECTIONS)
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--run-dir", default="build/sizing/extract")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--summary", type=float, metavar="L_UM", help="print the table at one L and stop")
    args = parser.parse_args(argv)
    if args.summary is not None:
        print(summary(Path(args.table), args.summary))
        return

    jobs = list(itertools.product(args.model or sorted(MOS_MODELS), args.section or MOS_SECTIONS,
                                  args.temp or TEMPERATURES_C, LENGTHS_UM, FINGER_WIDTHS_UM, [args.run_dir]))
    with Pool(args.jobs) as pool:
        rows = pool.map(_extract_point, jobs, chunksize=4)
    for row in rows:
        if float(row["w_finger_um"]) == FINGER_WIDTHS_UM[-1] and float(row["l_um"]) in (L_MIN_UM, 1.0, L_MAX_UM):
            print(f"{row['model']} {row['section']} {row['temp_c']:>3} C  L = {row['l_um']:>4} um  "
                  f"n = {row['n']}  I0 = {row['i0_ua']} uA  VA(IC 1) = {row['va_ic1_v']} V")
    write_table(rows, Path(args.table))
    print(f"{len(rows)} rows written to {args.table}")


if __name__ == "__main__":
    main()

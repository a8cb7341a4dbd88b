import argparse
import csv
import itertools
import os
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from ..kit import FINGER_MAX_UM, FINGER_MIN_UM, L_MAX_UM, L_MIN_UM
from .core import CAP_COLUMNS, COLUMNS, EXTRACTED_IC, GM_COLUMNS, VA_COLUMNS, SizingError
from ..kit import MOS_MODELS, MOS_SECTIONS, KitError, check_model, check_section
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

# gds is centred on SWEEP_VDS, from sweeps GDS_STEP below and above. At 25 mV the pmos gds at IC 30 reads at
# most 0.3 % high against the model's own, where 50 mV left 1.3 % and 100 mV 5.6 %.
GDS_STEP = 0.025

# At the default reltol of 1e-3 a single sweep point can settle 0.1 % off, which moved one VA point by up to 17 %
# across the 50 mV difference. The two side sweeps run tighter, after the SWEEP_VDS sweep, so n, I0 and the
# capacitance keep the default.
GDS_RELTOL = 1e-6

TABLE = Path(__file__).parent / "tables" / "mos_i0_n.csv"
METHOD = ("three VGS sweeps from -0.3 to 1.2 V (2 mV steps) of a two-finger device at |VDS| = "
          f"{SWEEP_VDS:g}, {SWEEP_VDS - GDS_STEP:g} and {SWEEP_VDS + GDS_STEP:g} V; "
          "n from the steepest subthreshold slope, I0 the median of ID/(IC W/L) over 0.3 < IC < 3 "
          f"with IC from the EKV gm/ID relation, both along the |VDS| = {SWEEP_VDS:g} V sweep; at IC = ID/(I0 W/L) of "
          + ", ".join(f"{ic:g}" for ic in EXTRACTED_IC) + f": gm/ID = d ln ID/dVGS at |VDS| = {SWEEP_VDS:g} V, "
          f"from the mean of ln ID of the {SWEEP_VDS - GDS_STEP:g} and {SWEEP_VDS + GDS_STEP:g} V sweeps, "
          f"VA = ID/gds at |VDS| = {SWEEP_VDS:g} V, with gds "
          f"the centred difference of the {SWEEP_VDS - GDS_STEP:g} and {SWEEP_VDS + GDS_STEP:g} V sweeps "
          f"(run at reltol {GDS_RELTOL:g}), and "
          "cg = (cgs + cgb)/(W L), the model's operating-point capacitances along the |VDS| = 0.6 V sweep; "
          "ioff the drain current per square at VGS = 0 and |VDS| = 0.6 V")


def polarity(model):
    return 1 if MOS_MODELS[model] == "nmos" else -1


def sweep_deck(model, section, temp_c, l_um, w_finger_um, ng=SWEEP_FINGERS):
    sign = polarity(model)
    probe = "-i(VD)" if sign > 0 else "i(VD)"
    caps = f"@n.xm1.n{model}[cgs] @n.xm1.n{model}[cgb]"
    return f"""* {model} vgs sweep
.lib cornerMOSlv.lib {section}
XM1 d g 0 0 {model} w={w_finger_um * ng:.4f}u l={l_um}u ng={ng}
VD d 0 {sign * SWEEP_VDS}
VG g 0 0
.option temp={temp_c} tnom=27
.control
set num_threads=1
save all {caps}
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata sweep.txt {probe} {caps}
option reltol={GDS_RELTOL:g}
alter VD {sign * (SWEEP_VDS - GDS_STEP):g}
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata sweep_low.txt {probe}
alter VD {sign * (SWEEP_VDS + GDS_STEP):g}
dc VG {sign * SWEEP_START} {sign * SWEEP_STOP} {sign * SWEEP_STEP}
wrdata sweep_high.txt {probe}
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


def _along_sweep(ic, values, name):
    """values at each IC of EXTRACTED_IC, linear between sweep points in log IC."""
    low, high = EXTRACTED_IC[0], EXTRACTED_IC[-1]
    if ic.max() < high * (1 - 1e-9) or ic.min() > low * (1 + 1e-9):
        raise SimulationError(f"sweep covers IC {ic.min():.3g} to {ic.max():.3g}, not {low:g} to {high:g}")
    used = (ic > low / 2) & (ic < high * 2)
    if np.any(np.diff(ic[used]) <= 0):
        raise SimulationError(f"drain current does not rise along the sweep between IC {low / 2:g} and {high * 2:g}")
    if not np.all(np.isfinite(values[used])) or np.any(values[used] <= 0):
        raise SimulationError(f"{name} is not positive between IC {low / 2:g} and {high * 2:g}")
    return [float(np.interp(np.log(target), np.log(ic[used]), values[used])) for target in EXTRACTED_IC]


def early_voltages(current, current_low, current_high, i0, w_over_l):
    """VA = ID / gds at each IC of EXTRACTED_IC, with gds centred on the SWEEP_VDS sweep.

    The pmos gds still falls steeply at 0.6 V, so a forward difference to 0.7 V read its VA up to 17 % high.
    """
    current, current_low, current_high = (np.asarray(values, dtype=float)
                                          for values in (current, current_low, current_high))
    if not len(current_low) == len(current_high) == len(current):
        raise SimulationError("the three sweeps differ in length")
    gds = (current_high - current_low) / (2 * GDS_STEP)
    with np.errstate(divide="ignore", invalid="ignore"):
        early = np.where(gds > 0, current / gds, -1.0)
    return _along_sweep(current / (i0 * w_over_l), early, "output conductance")


def gm_over_id_points(vgs, current, current_low, current_high, i0, w_over_l):
    """gm/ID (1/V) at each IC of EXTRACTED_IC, with IC read on the SWEEP_VDS sweep.

    The slope is taken on the mean of ln ID of the two side sweeps, which run at GDS_RELTOL. On the SWEEP_VDS sweep,
    at the default reltol, one point that settled off read gm/ID 1.1 % low.
    """
    vgs, current, current_low, current_high = (np.asarray(values, dtype=float)
                                               for values in (vgs, current, current_low, current_high))
    if not len(vgs) == len(current_low) == len(current_high) == len(current):
        raise SimulationError("the three sweeps differ in length")
    if np.any(current_low <= 0) or np.any(current_high <= 0):
        raise SimulationError("a side sweep has a non-positive drain current")
    slope = np.gradient(0.5 * (np.log(current_low) + np.log(current_high)), vgs)
    return _along_sweep(current / (i0 * w_over_l), slope, "gm/ID")


def gate_capacitances(current, cgs, cgb, i0, w_over_l, area_um2):
    """The model's Cgs + Cgb per gate area (fF/um2) at each IC of EXTRACTED_IC."""
    current = np.asarray(current, dtype=float)
    cap = np.asarray(cgs, dtype=float) + np.asarray(cgb, dtype=float)
    if len(cap) != len(current):
        raise SimulationError("the capacitance and current sweeps differ in length")
    return _along_sweep(current / (i0 * w_over_l), cap * 1e15 / area_um2, "gate capacitance cgs + cgb")


def extract(model, section, temp_c, l_um, run_dir, w_finger_um=FINGER_WIDTHS_UM[-1]):
    """One table row from three ngspice sweeps."""
    check_model(model)
    check_section(section)
    folder = run_deck(sweep_deck(model, section, temp_c, l_um, w_finger_um), run_dir)
    vgs, (current, cgs, cgb) = read_wrdata(folder / "sweep.txt", 3)
    _, (current_low,) = read_wrdata(folder / "sweep_low.txt", 1)
    _, (current_high,) = read_wrdata(folder / "sweep_high.txt", 1)
    if not len(current_low) == len(current_high) == len(current):
        raise SimulationError(f"the three sweeps in {folder} differ in length")

    # pmos sweeps run downwards
    vgs = polarity(model) * vgs
    order = np.argsort(vgs)
    vgs, current, current_low, current_high, cgs, cgb = (vgs[order], current[order], current_low[order],
                                                         current_high[order], cgs[order], cgb[order])

    w_over_l = w_finger_um * SWEEP_FINGERS / l_um
    i0, n = fit_i0_n(vgs, current, w_over_l, temp_c)
    try:
        gm_over_id = gm_over_id_points(vgs, current, current_low, current_high, i0, w_over_l)
        early = early_voltages(current, current_low, current_high, i0, w_over_l)
        caps = gate_capacitances(current, cgs, cgb, i0, w_over_l, w_finger_um * SWEEP_FINGERS * l_um)
    except SimulationError as error:
        raise SimulationError(f"{folder}: {error}") from error
    ioff = float(np.interp(0.0, vgs, current)) / w_over_l
    row = {"model": model, "section": section, "temp_c": f"{temp_c:g}", "l_um": f"{l_um:g}",
           "w_finger_um": f"{w_finger_um:g}", "n": f"{n:.4f}", "i0_ua": f"{i0 * 1e6:.4f}"}
    row.update({name: f"{value:.4g}" for name, value in zip(GM_COLUMNS, gm_over_id)})
    row.update({name: f"{value:.4g}" for name, value in zip(VA_COLUMNS, early)})
    row.update({name: f"{value:.4g}" for name, value in zip(CAP_COLUMNS, caps)})
    row["ioff_pa_sq"] = f"{ioff * 1e12:.4g}"
    return row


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


def _extract_all(args):
    jobs = list(itertools.product(args.model or sorted(MOS_MODELS), args.section or MOS_SECTIONS,
                                  args.temp or TEMPERATURES_C, LENGTHS_UM, FINGER_WIDTHS_UM, [args.run_dir]))
    with Pool(args.jobs) as pool:
        rows = pool.map(_extract_point, jobs, chunksize=4)
    for row in rows:
        if float(row["w_finger_um"]) == FINGER_WIDTHS_UM[-1] and float(row["l_um"]) in (L_MIN_UM, 1.0, L_MAX_UM):
            print(f"{row['model']} {row['section']} {row['temp_c']:>3} C  L = {row['l_um']:>4} um  "
                  f"n = {row['n']}  I0 = {row['i0_ua']} uA  VA(IC 1) = {row['va_ic1_v']} V  "
                  f"cg(IC 1) = {row['cg_ic1_ff_um2']} fF/um2")
    write_table(rows, Path(args.table))
    print(f"{len(rows)} rows written to {args.table}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="extract I0, n, gm/ID, VA, gate capacitance and leakage from ngspice sweeps")
    parser.add_argument("--model", action="append", choices=sorted(MOS_MODELS))
    parser.add_argument("--section", action="append", choices=MOS_SECTIONS)
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--run-dir", default="build/sizing/extract")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1))
    parser.add_argument("--summary", type=float, metavar="L_UM", help="print the table at one L and stop")
    args = parser.parse_args(argv)
    try:
        if args.summary is not None:
            print(summary(Path(args.table), args.summary))
        else:
            _extract_all(args)
    except (SimulationError, SizingError, KitError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

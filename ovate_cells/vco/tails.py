import argparse
import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..sizing.core import SizingError, redraw, size_mos
from ..kit import MOS_MODELS, MOS_SECTIONS
from ..sizing.mismatch import mirror_sigma, resistor_sigma
from ..sizing.monte_carlo import mirror_monte_carlo
from ..sizing.operating_point import leakage, simulate

TABLE = Path(__file__).resolve().parents[2] / "design" / "vco" / "sizing.csv"
COLUMNS = ("device", "line", "model", "count", "id_ua", "l_um", "ic", "section", "temp_c", "unit_of", "cell", "nx",
           "w_um", "units")
MOS_FIELDS = ("id_ua", "l_um", "ic", "temp_c")
PART_FIELDS = {"npn13G2": ("nx",), "rppd": ("w_um", "l_um", "units"), "cap_cmim": ("w_um", "l_um", "units")}

BUDGET = 0.008              # root-sum-square of the whole chain at -40 C
IX_CAP = 0.58               # Ix cap as a fraction of Itot, 80 % of the lowest stop point
ITOT_OVER_IM = 1 / (1 - IX_CAP)     # Im = Itot - Ix at the cap
IX_OVER_IM = IX_CAP / (1 - IX_CAP)
LINE_TAU_S = 24e-9          # settling target of a buffered gate line
FOLLOWER_GM_OVER_ID = 25.0  # line follower in moderate inversion
OFF_VDS_V = 0.75            # an off tail's drain with the loads pulled to VDD
LEAKAGE_CORNER = ("mos_ff", 85.0)
TOP_OF_SPAN_DRAIN_CAP_F = (0.12e-12, 0.2e-12)
MONTE_CARLO_RUNS = 40


@dataclass(frozen=True)
class Device:
    name: str
    line: str
    count: int
    size: object


# TABLE
def read_table(path=TABLE):
    """Every row of the table, typed; MOS rows carry current, L and IC, the others the part's own fields."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"VCO sizing table {path} is missing")
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise SizingError(f"{path}: header must be {','.join(COLUMNS)}")
        rows = {}
        for number, row in enumerate(reader, 2):
            model = row["model"]
            fields = MOS_FIELDS if model in MOS_MODELS else PART_FIELDS.get(model)
            if fields is None:
                raise SizingError(f"{path}: row {number} has the unknown model '{model}'")
            try:
                row["count"] = int(row["count"])
                for key in fields:
                    row[key] = int(row[key]) if key in ("nx", "units") else float(row[key])
            except (TypeError, ValueError) as error:
                raise SizingError(f"{path}: unparsed row {number}") from error
            if row["count"] < 1 or row["device"] in rows:
                raise SizingError(f"{path}: row {number} has count {row['count']} or repeats {row['device']}")
            if not row["cell"]:
                raise SizingError(f"{path}: row {number} names no cell that draws {row['device']}")
            rows[row["device"]] = row
    return rows


def read_sizing(path=TABLE):
    """Every MOS of the table, sized; a row with unit_of shares that device's finger and takes
    whole fingers in proportion to its current."""
    rows = {name: row for name, row in read_table(path).items() if row["model"] in MOS_MODELS}

    # finger counts of the units that references share
    multiples = {name: 1 for name in rows}
    for name, row in rows.items():
        unit = rows.get(row["unit_of"]) if row["unit_of"] else None
        if row["unit_of"] and (unit is None or unit["unit_of"]):
            raise SizingError(f"{path}: {name} is a unit of '{row['unit_of']}', which is not a sized device")
        if unit is not None:
            ratio = unit["id_ua"] / row["id_ua"]
            if abs(ratio - round(ratio)) > 1e-3 or round(ratio) < 1:
                raise SizingError(f"{path}: {name} carries 1/{ratio:.4g} of {row['unit_of']}, not a whole fraction")
            if (unit["l_um"], unit["ic"], unit["model"]) != (row["l_um"], row["ic"], row["model"]):
                raise SizingError(f"{path}: {name} must have the L, IC and model of {row['unit_of']}")
            multiples[row["unit_of"]] = math.lcm(multiples[row["unit_of"]], round(ratio))

    devices = {}
    for name, row in rows.items():
        if not row["unit_of"]:
            size = size_mos(row["id_ua"] * 1e-6, row["l_um"], row["ic"], model=row["model"], section=row["section"],
                            temp_c=row["temp_c"], fingers_multiple=multiples[name])
            devices[name] = Device(name, row["line"], row["count"], size)
    for name, row in rows.items():
        if row["unit_of"]:
            unit = devices[row["unit_of"]].size
            ng = round(unit.ng * row["id_ua"] / rows[row["unit_of"]]["id_ua"])
            size = replace(unit, id_a=row["id_ua"] * 1e-6, ng=ng)
            devices[name] = Device(name, row["line"], row["count"], replace(size, ic=size.id_a / (size.i0_a * size.w_um / size.l_um)))
    for needed in ("main_tail", "main_ref", "latch_tail", "latch_ref", "itot_mirror", "ix_mirror"):
        if needed not in devices:
            raise SizingError(f"{path}: no {needed} row")
    return {name: devices[name] for name in rows}


# MISMATCH
def tail_pair_sigma(tail, reference):
    return mirror_sigma(tail.model, tail.gm_over_id, reference.w_um, tail.w_um, tail.l_um)


def reference_sigma(mirror):
    return mirror_sigma(mirror.model, mirror.gm_over_id, mirror.w_um, mirror.w_um, mirror.l_um)


def split(contributions):
    """Root-sum-square of (name, sigma, factor) terms, each sigma scaled by its factor."""
    if not contributions:
        raise SizingError("no mismatch contributions")
    for name, sigma, factor in contributions:
        if not (sigma >= 0 and factor > 0 and math.isfinite(sigma)):
            raise SizingError(f"mismatch term {name}: sigma {sigma}, factor {factor}")
    return math.sqrt(sum((sigma * factor) ** 2 for _, sigma, factor in contributions))


def worst(values):
    """Key of the greatest value; the first such key when two are equal."""
    if not values:
        raise SizingError("nothing to pick the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise SizingError(f"{key}: {value} is not a number")
    return max(values, key=lambda key: values[key])


def mismatch_split(devices):
    main = devices["main_tail"].size
    terms = [
        ("main tail and its reference", tail_pair_sigma(main, devices["main_ref"].size), 1.0),
        ("Itot reference mirror", reference_sigma(devices["itot_mirror"].size), ITOT_OVER_IM),
        ("Ix reference mirror", reference_sigma(devices["ix_mirror"].size), IX_OVER_IM),
    ]
    used = split(terms)
    left = math.sqrt(max(BUDGET ** 2 - used ** 2, 0.0))
    return terms, used, left


# REPORT
def _size_line(device):
    size = device.size
    return (f"{device.name:12} {device.count:>2} x {MOS_MODELS[size.model]:4} {size.id_a * 1e6:7.1f} uA  L {size.l_um:4.1f}  "
            f"IC {size.ic:5.2f}  W {size.w_um:7.2f} ({size.ng} x {size.w_finger_um:.2f})  "
            f"area {size.gate_area_um2:7.1f} um2  gm/ID {size.gm_over_id:5.1f}  VDSAT {size.vdsat_v * 1e3:4.0f} mV")


def report(devices, run_root):
    lines = ["SIZES (at ss, -40 C)"]
    lines += [_size_line(device) for device in devices.values()]

    # mismatch split at the mismatch point
    terms, used, left = mismatch_split(devices)
    lines.append("")
    lines.append("MISMATCH OF ONE MAIN TAIL at ss, -40 C, VCTRL = 0.2 V (sigma of Im)")
    for name, sigma, factor in terms:
        lines.append(f"  {name:32} {sigma * 100:5.3f} % x {factor:4.2f} = {sigma * factor * 100:5.3f} %")
    lines.append(f"  {'root-sum-square':32} {used * 100:5.3f} % against the {BUDGET * 100:.1f} % budget")
    if used > BUDGET:
        lines.append("  over budget")
    else:
        rref_area = _rppd_area_for(left)
        lines.append(f"  left for RREF, the core reference and the V-to-I: {left * 100:.3f} % "
                     f"(rppd of at least {rref_area:.0f} um2 at 2 um width for RREF alone)")
    latch = devices["latch_tail"].size
    latch_sigma = math.hypot(tail_pair_sigma(latch, devices["latch_ref"].size), reference_sigma(devices["ix_mirror"].size))
    samples = mirror_monte_carlo(devices["main_ref"].size, devices["main_tail"].size, Path(run_root) / "monte_carlo",
                               MONTE_CARLO_RUNS)
    lines.append(f"  main tail and its reference in a {MONTE_CARLO_RUNS}-sample ngspice Monte Carlo (seed 12): "
                 f"{samples.std(ddof=1) * 100:.3f} %, mean {samples.mean() * 100:+.2f} %")
    lines.append(f"  latch tail at the Ix cap: {latch_sigma * 100:.3f} % (tail, reference and Ix mirror)")

    main = devices["main_tail"].size
    by_section = {section: tail_pair_sigma(redraw(main, -40.0, section), redraw(devices["main_ref"].size, -40.0, section))
                  for section in MOS_SECTIONS}
    lines.append("  main tail and reference by section at -40 C, as drawn: "
                 + ", ".join(f"{section} {value * 100:.3f} %" for section, value in by_section.items())
                 + f"; worst {worst(by_section)}")

    # reference ratios and gate lines
    lines.append("")
    lines.append("GATE LINES at ss (model capacitance, cgg and both overlaps)")
    for line in ("main", "latch", "buffer"):
        members = [device for device in devices.values() if device.line == line]
        if not members:
            continue
        reference = next(device for device in members if device.name.endswith("_ref"))
        tails = [device for device in members if device is not reference]
        ratio = tails[0].size.w_um / reference.size.w_um
        for temp_c in (-40.0, 85.0):
            capacitance = 0.0
            for device in members:
                point = simulate(redraw(device.size, temp_c), 0.6, Path(run_root) / f"line_{device.name}_{temp_c:g}")
                capacitance += device.count * point.gate_cap_f
                if device is reference:
                    reference_gm = point.gm_s
            tau = capacitance / reference_gm
            follower_gm = capacitance / LINE_TAU_S
            lines.append(f"  {line:6} at {temp_c:4.0f} C: ratio 1:{ratio:.2f}, gate area "
                         f"{sum(device.count * device.size.gate_area_um2 for device in members):7.0f} um2, "
                         f"line {capacitance * 1e12:6.2f} pF, tau {tau * 1e9:6.1f} ns on the reference alone, "
                         f"follower gm {follower_gm * 1e3:.2f} mS ({follower_gm / FOLLOWER_GM_OVER_ID * 1e6:.0f} uA) "
                         f"for {LINE_TAU_S * 1e9:.0f} ns")

    # drain capacitance of the main tail
    lines.append("")
    lines.append("MAIN TAIL DRAIN (junction and gate-drain overlap, from the model)")
    for section, temp_c in (("mos_ss", -40.0), ("mos_ss", 85.0), ("mos_tt", 27.0)):
        point = simulate(redraw(devices["main_tail"].size, temp_c, section), 0.17,
                         Path(run_root) / f"drain_{section}_{temp_c:g}")
        lines.append(f"  {section} {temp_c:4.0f} C, VDS 0.17 V: cjd {point.cjd_f * 1e15:5.1f} fF + cgdol "
                     f"{point.cgdol_f * 1e15:5.1f} fF = {point.drain_cap_f * 1e15:5.1f} fF "
                     f"(top of span carries {TOP_OF_SPAN_DRAIN_CAP_F[0] * 1e15:.0f} to {TOP_OF_SPAN_DRAIN_CAP_F[1] * 1e15:.0f} fF)")

    # leakage of the off tails
    lines.append("")
    section, temp_c = LEAKAGE_CORNER
    lines.append(f"OFF TAILS at {section}, {temp_c:g} C, VGS = 0")
    total_table = total_simulated = 0.0
    for device in devices.values():
        hot = redraw(device.size, temp_c, section)
        table = device.count * hot.ioff_a
        simulated = device.count * leakage(hot, OFF_VDS_V, Path(run_root) / f"leak_{device.name}")
        total_table += table
        total_simulated += simulated
        lines.append(f"  {device.name:12} {device.count:>2} x  table (0.6 V) {table * 1e9:7.1f} nA   "
                     f"ngspice ({OFF_VDS_V} V) {simulated * 1e9:7.1f} nA")
    lines.append(f"  all off devices: {total_table * 1e6:.2f} uA from the table, {total_simulated * 1e6:.2f} uA "
                 f"from ngspice, without the stacked cut-off device")
    return "\n".join(lines)


def _rppd_area_for(sigma, width_um=2.0):
    length = 1.0
    while resistor_sigma(width_um, length) > sigma and length < 1e4:
        length *= 1.05
    return width_um * length


def main(argv=None):
    parser = argparse.ArgumentParser(description="first sizing of the VCO's tail chain")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--run-dir", default="build/vco/tails")
    args = parser.parse_args(argv)
    print(report(read_sizing(args.table), args.run_dir))


if __name__ == "__main__":
    main()

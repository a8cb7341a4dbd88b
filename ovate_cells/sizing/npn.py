import argparse
import csv
import itertools
import math
import os
import re
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..kit import HBT_SECTIONS, kit_root, ngspice_models
from .ngspice import SimulationError, read_wrdata, run_deck, write_generated_table
from .physics import thermal_voltage

SECTIONS = HBT_SECTIONS
TEMPERATURES_C = (-40.0, 27.0, 85.0)
EMITTERS = (1, 2, 4)                        # Nx
CURRENTS_UA = (10.0, 30.0, 100.0, 300.0, 1000.0)
PINS = ("c", "b", "e", "bn")
GM_STEP_V = 0.5e-3                          # base step of the twin device, either side
AC_START_HZ = 1e4
AC_STOP_HZ = 2e12
AC_POINTS_PER_DECADE = 20
SLOPE_BAND = 0.05                           # -20 dB/decade within +-1 dB/decade
TABLE = Path(__file__).parent / "tables" / "npn13g2.csv"
FIELDS = ("section", "temp_c", "nx", "ic_ua", "vbe_v", "beta", "gm_ut_over_ic", "ft_ghz")
METHOD = ("npn13G2 with emitter and substrate grounded, IC forced into the collector and the base driven "
          "to the collector voltage (VCB = 0), self-heating on. VBE and beta = IC/IB are read at that point. "
          "gm = dIC/dVBE comes from +-0.5 mV base steps of a twin device at the same fixed VCE, in DC "
          "because the low-frequency ngspice AC response of VBIC with self-heating disagrees with its DC slope. "
          "fT is the median of |h21| f over the AC points where |h21| > 1 falls at 20 +- 1 dB/decade, "
          "with h21 = ic/ib, the collector AC-grounded by 1 F and the base fed through 1 MH. "
          "The unity crossing of |h21| lies 9 to 28 % higher over the table.")


class NpnError(ValueError):
    pass


@dataclass(frozen=True)
class NpnPoint:
    section: str
    temp_c: float
    nx: int
    ic_a: float
    vbe_v: float
    beta: float
    gm_s: float             # ideal IC/UT
    gm_ut_over_ic: float    # simulated gm over IC/UT
    ft_hz: float


def npn_gm(ic_a, temp_c=27.0):
    """Transconductance (S) of the ideal exponential device, IC/UT."""
    if not ic_a > 0:
        raise NpnError(f"collector current {ic_a} A must be positive")
    return ic_a / thermal_voltage(temp_c)


# KIT FILES
def kit_sections(kit="ihp-sg13g2"):
    path = ngspice_models(kit) / "cornerHBT.lib"
    if not path.is_file():
        raise NpnError(f"{path} is missing")
    text = path.read_text(errors="replace")
    return {match.group(1).lower() for match in re.finditer(r"^\.lib[ \t]+(\S+)[ \t]*$", text, re.I | re.M)}


def check_kit(sections=SECTIONS, kit="ihp-sg13g2"):
    """Fail unless cornerHBT.lib holds every section and npn13G2 has the pins the decks use."""
    corner = ngspice_models(kit) / "cornerHBT.lib"
    missing = [section for section in sections if section not in kit_sections(kit)]
    if missing:
        raise NpnError(f"{corner} has no section {', '.join(missing)}")

    path = ngspice_models(kit) / "sg13g2_hbt_mod.lib"
    if not path.is_file():
        raise NpnError(f"{path} is missing")
    match = re.search(r"^\.subckt[ \t]+npn13G2[ \t]+(.*)$", path.read_text(errors="replace"), re.I | re.M)
    if match is None:
        raise NpnError(f"{path} defines no subcircuit npn13G2")
    pins = tuple(match.group(1).lower().split())
    if pins != PINS:
        raise NpnError(f"{path}: npn13G2 pins are {' '.join(pins)}, the decks expect {' '.join(PINS)}")


def check_section(section):
    if section not in SECTIONS:
        raise NpnError(f"unknown cornerHBT section '{section}': known are {', '.join(SECTIONS)}")


# SIMULATION
def bias_deck(section, temp_c, nx, ic_a):
    return f"""* npn13G2 at VCB = 0, gm twin and h21
.lib cornerHBT.lib {section}

* forced collector current, base held at the collector voltage through a 1 MH feed
XQ1 cq bq 0 0 npn13G2 Nx={nx}
VC c cq 0
VB b bq 0
ICOL 0 c dc {ic_a:.6e}
CCOL c 0 1
EBIAS bias 0 c 0 1
LBIAS bias b 1e6
IBASE 0 b dc 0 ac 1

* twin at the same VBE and VCE, stepped in VBE only
XQ2 ct bt 0 0 npn13G2 Nx={nx}
VCT ch ct 0
ECT ch 0 b 0 1
EBT bs 0 b 0 1
VSTEP bt bs 0

* tight reltol, so the 0.5 mV gm step stays clear of the Newton tolerance
.option temp={temp_c} reltol=1e-6
.control
set num_threads=1
dc VSTEP {-GM_STEP_V} {GM_STEP_V} {GM_STEP_V}
wrdata bias.txt v(b) i(VB) i(VC) i(VCT)
ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
let h21 = mag(i(VC) / i(VB))
wrdata h21.txt h21
.endc
.end
"""


def transit_frequency(frequency, h21):
    """fT (Hz) as the median |h21| f over the points where |h21| > 1 falls at 20 dB/decade."""
    frequency = np.asarray(frequency, dtype=float)
    h21 = np.asarray(h21, dtype=float)
    if np.any(~np.isfinite(h21)) or np.any(h21 <= 0):
        raise SimulationError("h21 has a non-positive or non-finite magnitude")
    slope = np.gradient(np.log(h21), np.log(frequency))
    band = (np.abs(slope + 1.0) < SLOPE_BAND) & (h21 > 1.0)
    if band.sum() < 3:
        raise SimulationError(f"h21 falls at 20 dB/decade at only {band.sum()} points")
    return float(np.median(h21[band] * frequency[band]))


def unity_frequency(frequency, h21):
    """Frequency (Hz) of the first crossing of |h21| = 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    h21 = np.asarray(h21, dtype=float)
    below = np.nonzero(h21 < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise SimulationError("h21 does not cross unity inside the sweep")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(h21[k - 1:k + 1])
    return float(np.exp(x[0] + (0.0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def simulate(section, temp_c, nx, ic_a, run_dir, kit="ihp-sg13g2"):
    """One bias point: VBE, beta, gm ratio, fT and the h21 curve behind it."""
    check_section(section)
    folder = run_deck(bias_deck(section, temp_c, nx, ic_a), run_dir, kit=kit)
    _, (vbe, ib, ic, ic_twin) = read_wrdata(folder / "bias.txt", 4)
    if len(vbe) != 3:
        raise SimulationError(f"{folder / 'bias.txt'} holds {len(vbe)} steps, expected 3")
    if abs(ic[1] - ic_a) > 1e-6 * ic_a or abs(ic_twin[1] - ic_a) > 1e-3 * ic_a:
        raise SimulationError(f"collector current in {folder} is {ic[1]:.6g} A (twin {ic_twin[1]:.6g} A), "
                              f"expected {ic_a:.6g} A")
    if not ib[1] > 0:
        raise SimulationError(f"base current in {folder} is {ib[1]:.3g} A")

    gm = (ic_twin[2] - ic_twin[0]) / (2 * GM_STEP_V)
    frequency, (h21,) = read_wrdata(folder / "h21.txt", 1)
    return {"vbe_v": float(vbe[1]), "beta": float(ic[1] / ib[1]),
            "gm_ut_over_ic": float(gm / npn_gm(ic_a, temp_c)),
            "ft_hz": transit_frequency(frequency, h21), "frequency_hz": frequency, "h21": h21}


def _measure_point(job):
    section, temp_c, nx, ic_ua, run_root, kit = job
    run_dir = Path(run_root) / f"{section}_{temp_c:g}_nx{nx}_{ic_ua:g}u"
    result = simulate(section, temp_c, nx, ic_ua * 1e-6, run_dir, kit)
    return {"section": section, "temp_c": f"{temp_c:g}", "nx": str(nx), "ic_ua": f"{ic_ua:g}",
            "vbe_v": f"{result['vbe_v']:.5f}", "beta": f"{result['beta']:.2f}",
            "gm_ut_over_ic": f"{result['gm_ut_over_ic']:.4f}", "ft_ghz": f"{result['ft_hz'] * 1e-9:.2f}"}


# TABLE
def write_table(rows, path=TABLE):
    write_generated_table(path, "ovate_cells.sizing.npn", METHOD, FIELDS, rows)


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise NpnError(f"npn table {path} is missing; run make sizing-tables")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [field for field in FIELDS if field not in (reader.fieldnames or [])]
    if missing:
        raise NpnError(f"npn table {path}: header lacks {', '.join(missing)}")

    rows = []
    for number, row in enumerate(reader, 2):
        try:
            values = {field: float(row[field]) for field in FIELDS[1:]}
        except (TypeError, ValueError) as error:
            raise NpnError(f"npn table {path}: unparsed row {number}") from error
        if not all(math.isfinite(value) for value in values.values()):
            raise NpnError(f"npn table {path}: non-finite value in row {number}")
        if not (values["vbe_v"] > 0 and values["beta"] > 0 and values["gm_ut_over_ic"] > 0
                and values["ft_ghz"] > 0 and values["ic_ua"] > 0 and values["nx"] == int(values["nx"])):
            raise NpnError(f"npn table {path}: implausible value in row {number}")
        values["section"] = row["section"]
        values["nx"] = int(values["nx"])
        rows.append(values)
    return rows


def _grid(rows, section, nx, path):
    """Temperatures, currents and a (temperature, current) array per quantity for one device."""
    chosen = [row for row in rows if row["section"] == section and row["nx"] == nx]
    temps = sorted({row["temp_c"] for row in chosen})
    currents = sorted({row["ic_ua"] for row in chosen})
    if len(temps) < 2 or len(currents) < 2 or len(chosen) != len(temps) * len(currents):
        raise NpnError(f"npn table {path} holds no full grid for {section} Nx = {nx}")
    values = {name: np.full((len(temps), len(currents)), np.nan)
              for name in ("vbe_v", "beta", "gm_ut_over_ic", "ft_ghz")}
    for row in chosen:
        i, j = temps.index(row["temp_c"]), currents.index(row["ic_ua"])
        for name, array in values.items():
            array[i, j] = row[name]
    if any(np.isnan(array).any() for array in values.values()):
        raise NpnError(f"npn table {path} repeats a point for {section} Nx = {nx}")
    return np.array(temps), np.array(currents) * 1e-6, values


def npn_point(ic_a, nx=1, section="hbt_typ", temp_c=27.0, kit="ihp-sg13g2", table=TABLE):
    """Table values at one collector current, cubic in log IC and linear in temperature."""
    kit_root(kit)
    check_section(section)
    if not ic_a > 0:
        raise NpnError(f"collector current {ic_a} A must be positive")
    rows = read_table(table)
    emitters = sorted({row["nx"] for row in rows if row["section"] == section})
    if not emitters:
        raise NpnError(f"npn table {table} holds no {section} rows")
    if nx not in emitters:
        raise NpnError(f"Nx = {nx} is not in the npn table for {section} (Nx = {', '.join(map(str, emitters))})")

    temps, currents, values = _grid(rows, section, nx, table)
    if not temps[0] <= temp_c <= temps[-1]:
        raise NpnError(f"temperature {temp_c} C is outside the table, {temps[0]:g} to {temps[-1]:g} C")
    if not currents[0] * (1 - 1e-9) <= ic_a <= currents[-1] * (1 + 1e-9):
        raise NpnError(f"IC = {ic_a:.4g} A is outside the table, {currents[0]:.4g} to {currents[-1]:.4g} A")

    # A monotone cubic through the logarithms keeps VBE within about 1 mV and fT within 2 %
    # between the decade-spaced currents, where straight lines miss by 4 mV and 17 %.
    point = {}
    for name, array in values.items():
        at_temps = [PchipInterpolator(np.log(currents), np.log(array[i]))(np.log(ic_a)) for i in range(len(temps))]
        point[name] = float(np.exp(np.interp(temp_c, temps, at_temps)))
    return NpnPoint(section, temp_c, nx, ic_a, point["vbe_v"], point["beta"], npn_gm(ic_a, temp_c),
                    point["gm_ut_over_ic"], point["ft_ghz"] * 1e9)


def peak_ft(section="hbt_typ", temp_c=27.0, table=TABLE):
    """Greatest tabulated fT (Hz) at one temperature, with the Nx and IC (A) where it lies."""
    check_section(section)
    rows = [row for row in read_table(table) if row["section"] == section and row["temp_c"] == temp_c]
    if not rows:
        raise NpnError(f"npn table {table} holds no {section} rows at {temp_c:g} C")
    best = max(rows, key=lambda row: row["ft_ghz"])
    return best["ft_ghz"] * 1e9, best["nx"], best["ic_ua"] * 1e-6


# GENERATOR
def main(argv=None):
    parser = argparse.ArgumentParser(description="tabulate npn13G2 VBE, beta, gm and fT from ngspice")
    parser.add_argument("--section", action="append", choices=SECTIONS)
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--run-dir", default="build/sizing/npn")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--jobs", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    sections = args.section or SECTIONS
    check_kit(sections, args.kit)
    jobs = list(itertools.product(sections, args.temp or TEMPERATURES_C, EMITTERS, CURRENTS_UA,
                                  [args.run_dir], [args.kit]))
    with Pool(args.jobs) as pool:
        rows = pool.map(_measure_point, jobs, chunksize=2)
    write_table(rows, Path(args.table))

    for section in sections:
        if 27.0 in (args.temp or TEMPERATURES_C):
            ft, nx, ic = peak_ft(section, 27.0, Path(args.table))
            print(f"{section} 27 C  peak fT = {ft * 1e-9:.1f} GHz at Nx = {nx}, IC = {ic * 1e6:g} uA")
    print(f"{len(rows)} rows written to {args.table}")


if __name__ == "__main__":
    main()

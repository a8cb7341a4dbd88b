import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from multiprocessing import Pool
from pathlib import Path

from ..benches import schematic_deck
from ..cells.tail_mirror.layout import placement
from ..cells.tail_mirror.params import resolve as resolve_mirror
from ..sizing.ngspice import SimulationError, run_deck
from ..sizing.passives import rppd_length
from . import bench, core, trade
from .tails import IX_CAP

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "vco.toml"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
TRADE_CORNERS = ("ss_cold", "ss_hot")
SET_FLOOR_UA = 1.0          # a tail set below this (the latch line at Ix = 0) is printed, not judged
SUPPLY_CORNERS = ("tt", "ff_cold")
STOP_SWEEP = [round(0.40 + 0.02 * k, 2) for k in range(29)]     # 0.40 to 0.96 of Itot


class StudyError(RuntimeError):
    pass


# CORNERS
def corners(config=CONFIG):
    """Model sections, supply and temperature of every corner that the sign-off runs."""
    if not Path(config).is_file():
        raise StudyError(f"{config} is missing")
    data = tomllib.loads(Path(config).read_text())
    included = tomllib.loads((ROOT / data["include"]).read_text()) if "include" in data else {}
    found = {}
    for entry in included.get("corner", []) + data.get("corner", []):
        sections = {"mos": f"mos_{entry['process']}"}
        for group in ("hbt", "res", "cap"):
            sections[group] = f"{group}_{entry.get(group, 'typ')}"
        found[entry["name"]] = {"sections": sections, "vdd": entry["vdd"], "temp": entry["temp"]}
    if not found:
        raise StudyError(f"{config} names no corner")
    return found


# NETLISTS
def main_tail_case(tail, name="tail_mirror_main"):
    """A tail_mirror case for four main tails of one size in two-finger units, with a 1:2 reference."""
    units = tail.ng // trade.UNIT_FINGERS
    case = {"name": name, "id_out_ua": tail.id_a * 1e6, "l_um": tail.l_um, "ic": tail.ic, "section": tail.section,
            "temp_c": tail.temp_c, "outputs": 4, "units_out": units, "units_ref": units // 2}
    total = 4 * units + units // 2
    for rows in sorted(range(2, total), key=lambda rows: abs(rows - total / rows)):
        try:
            placement({"IREF": units // 2, **{f"OUT{k}": units for k in range(1, 5)}}, rows, 1)
        except ValueError:
            continue
        return {**case, "rows": rows}
    raise StudyError(f"no array of rows holds {total} units")


def netlist(params, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_core.json").write_text(json.dumps(params, indent=2) + "\n")
    result = subprocess.run([str(HDL21_PYTHON), "-m", "ovate_cells.hdl21", "--out", str(folder),
                             str(folder / "vco_core.json")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"Hdl21 failed on {folder}: {result.stderr.strip()[-400:]}")
    return folder / "vco_core.spice"


# RUNS
def with_params(deck, **values):
    """The deck with some of its .param lines set to other values."""
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param {name} = \S+", f".param {name} = {value:g}", deck, flags=re.M)
        if count != 1:
            raise StudyError(f"the bench has no single .param {name}")
    return deck


def figures(log):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if "f_ghz" not in found or "stopped" not in found:
        raise StudyError("the bench printed no f_ghz or stopped")
    return found


def _run(job, reader=None):
    reader = reader or figures
    folder = Path(job["folder"])
    corner = job["corner"]
    deck = schematic_deck(with_params(job["deck"], **job["params"]), [Path(job["netlist"])], vdd=corner["vdd"],
                          temp=corner["temp"], sections=corner["sections"])
    try:
        run_deck(deck, folder)
    except SimulationError as error:
        return {**job["key"], "error": str(error)}
    try:
        return {**job["key"], **reader((folder / "ngspice.log").read_text())}
    except StudyError as error:
        return {**job["key"], "error": f"{error} in {folder}"}


def run_all(jobs, workers, reader=None):
    with Pool(workers) as pool:
        results = pool.starmap(_run, [(job, reader) for job in jobs], chunksize=1)
    failed = [result for result in results if "error" in result]
    if failed:
        raise StudyError(f"{len(failed)} runs failed, first: {failed[0]['error']}")
    return results


def job(key, params, netlist_path, corner, folder, deck=None, **values):
    """One run of a deck (the core bench unless given) at a corner, with some of its .param lines set."""
    return {"key": key, "deck": deck or bench.deck(params), "netlist": str(netlist_path), "corner": corner,
            "folder": str(folder), "params": values}


# STUDIES
def study_trade(run_root, workers):
    share, found = trade.candidates(run_dir=run_root / "sizes")
    base = core.resolve()
    all_corners = corners()
    jobs = []
    for k, item in enumerate(found):
        params = json.loads(json.dumps(base))
        params["parts"]["main_tails"] = resolve_mirror(main_tail_case(item.tail))
        path = netlist(params, run_root / f"netlist_{k}")
        for name in TRADE_CORNERS:
            jobs.append(job({"candidate": k, "corner": name}, params, path, all_corners[name],
                            run_root / f"run_{k}_{name}", ix=0))
    results = run_all(jobs, workers)
    print(f"MAIN-TAIL TRADE at Ix = 0 (tail and reference {share * 100:.3f} % at the mismatch point)")
    print("| Drain target | W / L | IC | Drain (model) | sigma | f ss_cold | f ss_hot | Tail current ss_cold "
          "(set) | Lowest tail VDS ss_cold |")
    for k, item in enumerate(found):
        cold = next(r for r in results if r["candidate"] == k and r["corner"] == "ss_cold")
        hot = next(r for r in results if r["candidate"] == k and r["corner"] == "ss_hot")
        tail = item.tail
        print(f"| {item.target_f * 1e15:.0f} fF | {tail.w_um:.1f} / {tail.l_um:.2f} um | {tail.ic:.2f} | "
              f"{item.drain_cap_f * 1e15:.1f} fF | {item.sigma * 100:.3f} % | {cold['f_ghz']:.3f} GHz | "
              f"{hot['f_ghz']:.3f} GHz | {cold.get('imain_ua', 0):.1f} uA ({cold.get('imain_set_ua', 0):.1f}) | "
              f"{cold.get('vds_main_mv', 0):.0f} mV |")
    return results


def error_pct(result, name):
    """A tail's mean current against its set value in percent, or None where nothing is set."""
    value, setting = result.get(f"{name}_ua"), result.get(f"{name}_set_ua")
    if value is None or setting is None:
        raise StudyError(f"the bench printed no {name}_ua or {name}_set_ua")
    return 100 * (value / setting - 1) if setting > SET_FLOOR_UA else None


def _tail(result, name):
    error = error_pct(result, name)
    text = f"{result[f'{name}_ua']:.1f} ({result[f'{name}_set_ua']:.1f})"
    return text + (f" {error:+.2f} %" if error is not None else "")


def study_corners(run_root, workers, cap):
    params = core.resolve()
    path = netlist(params, run_root / "netlist")
    jobs = [job({"corner": name, "ix": ix}, params, path, corner, run_root / f"run_{name}_{ix:g}", ix=ix)
            for name, corner in corners().items() for ix in (0.0, cap)]
    results = run_all(jobs, workers)
    print(f"CORNERS at Ix = 0 and at the cap, {cap:g} Itot")
    print("| Corner | Ix | f | Swing OUTP/OUTN | Stage swings | Main tail (set) | Latch tail (set) | Buffer tail (set) "
          "| Lowest VDS main / latch / buffer |")
    for result in results:
        if result["stopped"]:
            print(f"| {result['corner']} | {result['ix']:g} | stopped | | | | | | |")
            continue
        stages = " / ".join(f"{result[f'swing{k}_mvpp']:.0f}" for k in range(1, 5))
        print(f"| {result['corner']} | {result['ix']:g} | {result['f_ghz']:.3f} GHz | {result['swing_mvpp']:.0f} mVpp | "
              f"{stages} | {_tail(result, 'imain')} | {_tail(result, 'ilatch')} | {_tail(result, 'ibuf')} | "
              f"{result['vds_main_mv']:.0f} / {result['vds_latch_mv']:.0f} / {result['vds_buffer_mv']:.0f} mV |")
    print("")
    print("SUPPLY BY BRANCH (uA, mean over whole cycles)")
    names = ["ring", "ibuf"] + [f"{part}_{line}" for line in bench.LINES for part in ("rep", "ota", "chain")]
    print("| Corner | Ix | " + " | ".join(names) + " | bias | other | total |")
    for result in results:
        if result["stopped"] or result["corner"] not in SUPPLY_CORNERS:
            continue
        print(f"| {result['corner']} | {result['ix']:g} | " + " | ".join(f"{result[f'{n}_ua']:.1f}" for n in names)
              + f" | {result['bias_ua']:.1f} | {result['other_ua']:.1f} | {result['supply_ua']:.1f} |")
    return results


LOOP_FIGURES = ("tail_error_pct", "offset_mv", "window_mv", "ugf_mhz", "pm_deg", "t0_db", "settle_ns",
                "overshoot_pct", "idd_on_ua", "idd_off_ua")


def study_loops(run_root, workers, cap):
    """Each line's replica loop at every corner: loop gain, the 1 % step and the power-down current. The main
    line runs at Ix = 0 and at the cap, the latch line at the cap and the buffer line at its one current."""
    params = core.resolve()
    path = netlist(params, run_root / "netlist")
    points = [("main", 0.0), ("main", cap), ("latch", cap), ("buffer", 0.0)]
    jobs = []
    for line, ix in points:
        for name, corner in corners().items():
            jobs.append(job({"line": line, "ix": ix, "corner": name}, params, path, corner,
                            run_root / f"run_{line}_{ix:g}_{name}", deck=bench.line_deck(params, line, ix)))
    results = run_all(jobs, workers, reader=loop_figures)
    print("REPLICA LOOPS (Tian's loop gain with the line's own tails; 1 % settling of a 1 % step)")
    print("| Line | Ix | Corner | Tail (set) at the reference's VDS | Offset | VDD - collector | UGF | Phase margin | "
          "DC loop gain | 1 % settling | Overshoot | VDD current on / off |")
    for r in results:
        print(f"| {r['line']} | {r['ix']:g} | {r['corner']} | {r['tail_error_pct']:+.2f} % | {r['offset_mv']:.1f} mV | "
              f"{r['window_mv']:.0f} mV | {r['ugf_mhz']:.1f} MHz | {r['pm_deg']:.0f} deg | {r['t0_db']:.0f} dB | "
              f"{r['settle_ns']:.0f} ns | {r['overshoot_pct']:.1f} % | {r['idd_on_ua']:.1f} / {r['idd_off_ua']:.3f} uA |")
    return results


def loop_figures(log):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        raise StudyError(f"the line bench printed no {', '.join(missing)}")
    return found


# Offset resistors (ohm) tried on each line, each line's three values run together; the middle row is the
# table's own.
OFFSET_CANDIDATES = ({"main": 1800, "latch": 5800, "buffer": 6300},
                     {"main": 2400, "latch": 6600, "buffer": 7000},
                     {"main": 3000, "latch": 7400, "buffer": 7700})


def with_offsets(params, ohms):
    """The core's parameters with each line's offset rppd redrawn for a resistance."""
    params = json.loads(json.dumps(params))
    for line, ohm in ohms.items():
        spec = params["replica"]["lines"][line]["offset"]
        if spec["units"] != 1:
            raise StudyError(f"the {line} offset has {spec['units']} units; the study redraws one")
        spec["l_um"] = rppd_length(spec["w_um"], ohm)
    return params


def study_offsets(run_root, workers, cap):
    """Tail currents at every corner, Ix at 0 and at the cap, for three offset resistors on each line."""
    base = core.resolve()
    jobs = []
    for k, ohms in enumerate(OFFSET_CANDIDATES):
        params = with_offsets(base, ohms)
        path = netlist(params, run_root / f"netlist_{k}")
        for name, corner in corners().items():
            for ix in (0.0, cap):
                jobs.append(job({"candidate": k, "corner": name, "ix": ix}, params, path, corner,
                                run_root / f"run_{k}_{name}_{ix:g}", ix=ix))
    results = run_all(jobs, workers)
    print(f"OFFSETS: tail current against its set value (%), Ix at 0 and at the cap ({cap:g} Itot)")
    print("| Offset rppd main / latch / buffer | Corner | Main, 0 | Main, cap | Latch, cap | Buffer, 0 | Buffer, cap |")
    for k, ohms in enumerate(OFFSET_CANDIDATES):
        for name in corners():
            row = {r["ix"]: r for r in results if r["candidate"] == k and r["corner"] == name}
            cells = []
            for ix, tail in ((0.0, "imain"), (cap, "imain"), (cap, "ilatch"), (0.0, "ibuf"), (cap, "ibuf")):
                result = row[ix]
                error = None if result["stopped"] else error_pct(result, tail)
                cells.append("stopped" if error is None else f"{error:+.2f}")
            print(f"| {ohms['main']} / {ohms['latch']} / {ohms['buffer']} ohm | {name} | " + " | ".join(cells) + " |")
    return results


def stop_point(sweep):
    """The lowest Ix fraction at which the ring stopped, or None; a sweep is (ix, stopped) pairs."""
    stopped = sorted(ix for ix, flag in sweep if flag)
    return stopped[0] if stopped else None


def study_stop(run_root, workers):
    params = core.resolve()
    path = netlist(params, run_root / "netlist")
    jobs = [job({"corner": name, "ix": ix}, params, path, corner, run_root / f"run_{name}_{ix:g}", ix=ix)
            for name, corner in corners().items() for ix in STOP_SWEEP]
    results = run_all(jobs, workers)
    print("STOP POINT (lowest Ix / Itot at which the ring stops)")
    for name in corners():
        sweep = sorted((r["ix"], r["stopped"], r["f_ghz"]) for r in results if r["corner"] == name)
        point = stop_point([(ix, flag) for ix, flag, _ in sweep])
        print(f"  {name}: stop at {point if point is not None else 'none up to ' + str(STOP_SWEEP[-1])}; "
              + ", ".join(f"{ix:g}:{f:.2f}" for ix, _, f in sweep))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic studies of the VCO core")
    parser.add_argument("study", choices=("trade", "corners", "stop", "loops", "offsets"))
    parser.add_argument("--cap", type=float, default=IX_CAP, help="Ix cap as a fraction of Itot")
    parser.add_argument("--run-dir", default="build/vco/study")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    run_root = Path(args.run_dir) / args.study
    try:
        if args.study == "trade":
            study_trade(run_root, args.jobs)
        elif args.study == "corners":
            study_corners(run_root, args.jobs, args.cap)
        elif args.study == "loops":
            study_loops(run_root, args.jobs, args.cap)
        elif args.study == "offsets":
            study_offsets(run_root, args.jobs, args.cap)
        else:
            study_stop(run_root, args.jobs)
    except (StudyError, core.CoreError) as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

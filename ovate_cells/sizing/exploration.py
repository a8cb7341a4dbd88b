import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import KitError
from .core import (EXTRACTED_IC, SizingError, early_voltage, gm_over_id, intrinsic_bandwidth, paper_bandwidth,
                   technology, transconductance_efficiency)
from .extract import LENGTHS_UM
from .mismatch import mirror_sigma, pair_sigma_v

MODEL = "sg13_lv_nmos"
DRAIN_CURRENT_A = 100e-6
IC_POINTS = np.unique(np.round(np.concatenate([np.logspace(-2, 2, 81), EXTRACTED_IC]), 12))


@dataclass(frozen=True)
class Target:
    name: str
    label: str
    limit: float
    above: bool             # met when the figure is above the limit

    def met(self, value):
        return value > self.limit if self.above else value < self.limit


TARGETS = (
    Target("gain", "intrinsic gain > 40 V/V", 40.0, True),
    Target("fti", "fTi > 800 MHz", 800e6, True),
    Target("mirror", "mirror sigma(dI/I) < 1 %", 0.01, False),
    Target("pair", "pair sigma(dV) < 1.5 mV", 1.5e-3, False),
)


def figures(l_um, ic, id_a=DRAIN_CURRENT_A, model=MODEL, section="mos_tt", temp_c=27.0):
    """The four figures of merit at one point of the operating plane (finger width 10 um), the gain from the EKV
    gm/ID and the paper's fTi.

    Gain and fTi are NaN above the top extracted IC, so that no target is met on a held table value.
    """
    tech = technology(model, l_um, section, temp_c)
    w_um = id_a * l_um / (tech.i0_a * ic)
    ratio = transconductance_efficiency(ic, tech, temp_c)
    extracted = ic <= EXTRACTED_IC[-1] * (1 + 1e-9)
    return {
        "w_um": w_um,
        "gain": ratio * early_voltage(ic, tech) if extracted else math.nan,
        "gain_ekv": gm_over_id(ic, tech.n, temp_c) * early_voltage(ic, tech) if extracted else math.nan,
        "fti": intrinsic_bandwidth(ic, l_um, tech, temp_c) if extracted else math.nan,
        "mirror": mirror_sigma(model, ratio, w_um, w_um, l_um),
        "pair": pair_sigma_v(model, ratio, w_um, l_um),
        "fti_paper": paper_bandwidth(ic, l_um, tech, model, section, temp_c),
    }


def explore(lengths=LENGTHS_UM, ics=IC_POINTS, **point):
    """For each L, the IC points at which each target and all targets together are met.

    gain_ekv and fti_paper list where the EKV gm/ID would meet the gain target and the paper's relation the fTi
    target, for the printout only.
    """
    gain = next(target for target in TARGETS if target.name == "gain")
    fti = next(target for target in TARGETS if target.name == "fti")
    results = {}
    for l_um in lengths:
        met = {target.name: [] for target in TARGETS}
        met["all"] = []
        met["gain_ekv"] = []
        met["fti_paper"] = []
        for ic in ics:
            values = figures(l_um, ic, **point)
            passed = [target.met(values[target.name]) for target in TARGETS]
            for target, ok in zip(TARGETS, passed):
                if ok:
                    met[target.name].append(float(ic))
            if all(passed):
                met["all"].append(float(ic))
            if gain.met(values["gain_ekv"]):
                met["gain_ekv"].append(float(ic))
            if fti.met(values["fti_paper"]):
                met["fti_paper"].append(float(ic))
        results[l_um] = met
    return results


def best_length(results):
    """The L that meets the most targets at one IC, then over the widest IC span, then the shorter L."""
    def score(l_um):
        met = results[l_um]
        counts = {ic: sum(ic in met[target.name] for target in TARGETS) for ic in _all_ics(met)}
        most = max(counts.values(), default=0)
        best = [ic for ic, count in counts.items() if count == most]
        span = math.log10(max(best) / min(best)) if best else 0.0
        return (most, round(span, 6), -l_um)
    if not results:
        raise ValueError("no lengths explored")
    return max(results, key=score)


def _all_ics(met):
    return sorted({ic for target in TARGETS for ic in met[target.name]})


def _span(ics):
    return f"{min(ics):.3g} to {max(ics):.3g}" if ics else "none"


def report(results):
    lines = [f"{MODEL}, ID = {DRAIN_CURRENT_A * 1e6:g} uA, mos_tt, 27 C, IC {IC_POINTS[0]:g} to {IC_POINTS[-1]:g}, "
             f"gain and fti judged up to IC {EXTRACTED_IC[-1]:g}",
             f"{'L (um)':>7}  " + "  ".join(f"{target.name:>18}" for target in TARGETS) + f"  {'all four':>18}"
             + f"  {'gain (EKV)':>18}  {'fti (paper)':>18}"]
    for l_um, met in results.items():
        lines.append(f"{l_um:7g}  " + "  ".join(f"{_span(met[target.name]):>18}" for target in TARGETS)
                     + f"  {_span(met['all']):>18}  {_span(met.get('gain_ekv', [])):>18}"
                     + f"  {_span(met.get('fti_paper', [])):>18}")
    best = best_length(results)
    if results[best]["all"]:
        lines.append(f"best L = {best:g} um, all four met at IC {_span(results[best]['all'])}")
    else:
        lines.append(f"no L meets all four; best L = {best:g} um, which meets the most targets over the widest IC span")
    return "\n".join(lines)


def plot(path, lengths=None, ics=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    lengths = np.geomspace(LENGTHS_UM[0], LENGTHS_UM[-1], 60) if lengths is None else lengths
    ics = IC_POINTS if ics is None else ics
    grid = {target.name: np.zeros((len(lengths), len(ics))) for target in TARGETS}
    for i, l_um in enumerate(lengths):
        snapped = round(l_um, 2)
        for j, ic in enumerate(ics):
            values = figures(snapped, ic)
            for target in TARGETS:
                grid[target.name][i, j] = values[target.name] / target.limit

    figure, axes = plt.subplots(figsize=(7, 5))
    x, y = np.meshgrid(ics, lengths)
    every = np.ones_like(x, dtype=bool)
    handles = []
    for target, colour in zip(TARGETS, ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        ratio = grid[target.name]
        every &= (ratio > 1) if target.above else (ratio < 1)
        axes.contour(x, y, ratio, levels=[1.0], colors=colour)
        handles.append(Line2D([], [], color=colour, label=target.label))
    axes.contourf(x, y, every.astype(float), levels=[0.5, 1.5], colors=["0.85"])
    axes.axvline(EXTRACTED_IC[-1], color="0.4", linestyle="--")
    handles.append(Line2D([], [], color="0.4", linestyle="--", label="top of extraction (gain, fTi)"))
    axes.legend(handles=handles, loc="lower right", fontsize=8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("inversion coefficient IC")
    axes.set_ylabel("L (um)")
    axes.set_title(f"{MODEL} at {DRAIN_CURRENT_A * 1e6:g} uA, mos_tt, 27 C (shaded: all four met)")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="the reference paper's exploration on sg13_lv_nmos")
    parser.add_argument("--plot", default="build/exploration/operating_plane.png")
    args = parser.parse_args(argv)
    try:
        print(report(explore()))
        print(f"operating plane written to {plot(args.plot)}")
    except (SizingError, KitError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

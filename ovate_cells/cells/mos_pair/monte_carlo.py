import argparse
import sys
from pathlib import Path

import numpy as np

from ...benches import schematic_deck
from ...sizing import SizingError, pair_sigma_v, technology
from ...sizing.core import transconductance_efficiency
from ...sizing.ngspice import SimulationError, read_wrdata, run_deck
from ..cases import DEFAULT_CASES, load_cases
from .bench import render

SAMPLES = 40
SEED = 12
OFFSETS_FILE = "offsets.txt"


def pelgrom_sigma_mv(params, section="mos_tt", temp_c=27.0):
    """The sizing module's pair offset sigma, at gm/ID of the drawn unit in the given section and temperature."""
    tech = technology(params["model"], params["l_um"], section, temp_c, params["w_finger_um"])
    unit_ic = params["id_a"] / params["units"] * params["l_um"] / (tech.i0_a * params["w_unit_um"])
    ratio = transconductance_efficiency(unit_ic, tech, temp_c)
    return pair_sigma_v(params["model"], ratio, params["w_side_um"], params["l_um"]) * 1e3


def read_offsets(path, pairs, samples):
    index, columns = read_wrdata(path, len(pairs))
    if len(index) != samples or any(index != range(samples)):
        raise SimulationError(f"{path} holds {len(index)} samples, not {samples}")
    offsets = {}
    for params, values in zip(pairs, columns):
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: an offset of {params['cell']} is not a number")
        if len(set(values.tolist())) != samples:
            raise SimulationError(f"{path}: offsets of {params['cell']} repeat, so agauss was not drawn again")
        offsets[params["cell"]] = values
    return offsets


def offset_monte_carlo(resolved, netlists, run_dir, samples=SAMPLES, seed=SEED, section="mos_tt", temp_c=27.0,
                       vdd=1.2):
    """Input offsets (mV) of every pair over fixed-seed mismatch samples, all drawn in one ngspice run,
    with the sigma of each against the sizing module's figure."""
    pairs = [params for params in resolved if params["kind"] == "mos_pair"]
    if samples < 2:
        raise SizingError(f"{samples} samples give no sigma")
    bench = render(pairs, samples=samples, seed=seed)
    deck = schematic_deck(bench, netlists, vdd=vdd, temp=temp_c, sections={"mos": section}, mismatch=True)
    folder = run_deck(deck, run_dir)
    offsets = read_offsets(folder / OFFSETS_FILE, pairs, samples)
    return {params["cell"]: {
        "offsets_mv": offsets[params["cell"]],
        "offset_sigma_mv": float(offsets[params["cell"]].std(ddof=1)),
        "pelgrom_sigma_mv": pelgrom_sigma_mv(params, section, temp_c),
    } for params in pairs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the MOS pairs' input offset against Pelgrom")
    parser.add_argument("cases", nargs="?", default=DEFAULT_CASES)
    parser.add_argument("--netlists", default="build/netlist", help="folder of the cells' schematics")
    parser.add_argument("--run-dir", default="build/mos_pair_monte_carlo")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--section", default="mos_tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)

    try:
        pairs = [params for params in load_cases(args.cases) if params["kind"] == "mos_pair"]
        if not pairs:
            raise SizingError(f"{args.cases} holds no MOS pair")
        netlists = [Path(args.netlists) / f"{params['cell']}.spice" for params in pairs]
        missing = [str(path) for path in netlists if not path.is_file()]
        if missing:
            raise SizingError(f"no schematic {', '.join(missing)}; build the netlists first")
        results = offset_monte_carlo(pairs, netlists, args.run_dir, args.samples, args.seed, args.section,
                                     args.temp, args.vdd)
    except (SizingError, SimulationError) as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1

    for cell, result in results.items():
        print(f"{cell}, {args.samples} samples, {args.section}_mismatch, {args.temp:g} C, vdd {args.vdd:g} V, "
              f"seed {args.seed}")
        print(f"offset_sigma_mv = {result['offset_sigma_mv']:.4f}")
        print(f"pelgrom_sigma_mv = {result['pelgrom_sigma_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import importlib
import sys
from pathlib import Path

from .cells.cases import CELLS_DIR, DEFAULT_CASES, CaseError, load_cases

SECTIONS = {"mos": "cornerMOSlv.lib", "hbt": "cornerHBT.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
TYPICAL = {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ"}


def bench_modules():
    """Every kind's bench module, by kind."""
    return {path.parent.name: importlib.import_module(f"ovate_cells.cells.{path.parent.name}.bench")
            for path in sorted(CELLS_DIR.glob("*/bench.py"))}


def schematic_deck(deck, netlists, vdd=1.2, temp=27, sections=None, mismatch=False):
    """A bench deck with the kit's corner sections, the supply and the cells' schematics put in, as signoff
    does with --schematic. Tests use it to run a bench against a hand calculation without signoff."""
    sections = {**TYPICAL, **(sections or {})}
    title, body = deck.split("\n", 1)
    lines = [title]
    for group, library in SECTIONS.items():
        suffix = "_mismatch" if mismatch else ""
        lines.append(f".lib {library} {sections[group]}{suffix}")
    lines += [f".param vdd={vdd:g}", f".temp {temp:g}"]
    for netlist in netlists:
        text = Path(netlist).read_text() if isinstance(netlist, Path) else netlist
        lines.append(text.rstrip())
    return "\n".join(lines) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the schematic benches of the primitive cases")
    parser.add_argument("cases", nargs="?", default=DEFAULT_CASES)
    parser.add_argument("--out", default="build/benches")
    args = parser.parse_args(argv)

    try:
        resolved = load_cases(args.cases)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        kinds = {params["kind"] for params in resolved}
        for kind, module in bench_modules().items():
            if kind in kinds:
                (out / f"{module.NAME}.sp").write_text(module.deck(resolved))
    except (CaseError, ValueError) as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

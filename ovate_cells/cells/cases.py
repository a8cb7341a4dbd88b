import argparse
import importlib
import json
import sys
import tomllib
from pathlib import Path

from .common import CaseError

CELLS_DIR = Path(__file__).parent
DEFAULT_CASES = "tests/cases/primitives"


# KINDS
def kinds():
    """Every primitive kind, one folder each."""
    return sorted(path.parent.name for path in CELLS_DIR.glob("*/params.py"))


def params_module(kind):
    if kind not in kinds():
        raise CaseError(f"unknown primitive kind '{kind}' (known are {', '.join(kinds())})")
    return importlib.import_module(f"{__package__}.{kind}.params")


def generator(kind):
    """'hdl21' or 'jinja2', as the kind's params module names it."""
    chosen = getattr(params_module(kind), "GENERATOR", None)
    if chosen not in ("hdl21", "jinja2"):
        raise CaseError(f"primitive kind '{kind}' names no netlist generator (hdl21 or jinja2)")
    return chosen


def has_layout(kind):
    return (CELLS_DIR / kind / "layout.py").is_file()


def has_front_end(kind):
    """False for a kind drawn on the upper metals alone, which LU.b cannot be asked about."""
    return has_layout(kind) and getattr(params_module(kind), "FRONT_END", True)


# JINJA2 SCHEMATICS
def _environment(folder=CELLS_DIR):
    import jinja2
    return jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def template(name, folder=CELLS_DIR):
    return _environment(folder).get_template(name)


def render(params):
    """Jinja2 schematic of one primitive from its resolved parameters."""
    kind = params.get("kind")
    if not (CELLS_DIR / str(kind) / "schematic.spice.j2").is_file():
        raise CaseError(f"no Jinja2 schematic template for primitive kind '{kind}'")
    return template(f"{kind}/schematic.spice.j2").render(**params)


# CASES
def _case_files(path):
    path = Path(path)
    if path.is_dir():
        files = sorted(path.glob("*.toml"))
        if not files:
            raise CaseError(f"cases folder {path} holds no .toml file")
        return files
    if not path.is_file():
        raise CaseError(f"cases file {path} is missing")
    return [path]


def _load_file(path):
    try:
        cases = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"cases file {path} is not valid TOML: {error}") from error
    unknown = set(cases) - set(kinds())
    if unknown:
        raise CaseError(f"cases file {path} names unknown primitives: {', '.join(sorted(unknown))}")
    resolved = []
    for kind, entries in cases.items():
        if not isinstance(entries, list):
            raise CaseError(f"{path}: {kind} must be an array of tables, [[{kind}]]")
        resolve = params_module(kind).resolve
        for index, entry in enumerate(entries, 1):
            name = entry.get("name", "?") if isinstance(entry, dict) else "?"
            try:
                resolved.append(resolve(entry))
            except (CaseError, ValueError) as error:
                raise CaseError(f"{path}: case '{name}' ({kind} {index}): {error}") from error
    return resolved


def load_cases(path=DEFAULT_CASES):
    """Resolved parameters of every case in a cases file, or in every .toml file of a folder."""
    resolved = []
    for file in _case_files(path):
        resolved.extend(_load_file(file))
    names = [params["cell"] for params in resolved]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CaseError(f"cases in {path} repeat the cell name {', '.join(repeated)}")
    return resolved


def main(argv=None):
    parser = argparse.ArgumentParser(description="write parameters and Jinja2 schematics for every case")
    parser.add_argument("cases", nargs="?", default=DEFAULT_CASES)
    parser.add_argument("--out", default="build")
    parser.add_argument("--list", choices=("all", "layouts", "rules"),
                        help="print the cell names, or make's layout script of every drawn cell, and exit")
    args = parser.parse_args(argv)

    try:
        resolved = load_cases(args.cases)
    except CaseError as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1
    if args.list == "rules":
        for params in resolved:
            if has_layout(params["kind"]):
                print(f"build/gds/{params['cell']}.gds: ovate_cells/cells/{params['kind']}/layout.py")
        front_end = " ".join(params["cell"] for params in resolved if has_front_end(params["kind"]))
        print(f"CELLS_FRONT_END := {front_end}")
        return 0
    if args.list:
        print(" ".join(params["cell"] for params in resolved
                       if args.list == "all" or has_layout(params["kind"])))
        return 0

    out = Path(args.out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for params in resolved:
        params["generator"] = generator(params["kind"])
        (out / "cells" / f"{params['cell']}.json").write_text(json.dumps(params, indent=2) + "\n")
        if params["generator"] == "jinja2":
            (out / "netlist" / f"{params['cell']}.spice").write_text(render(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())

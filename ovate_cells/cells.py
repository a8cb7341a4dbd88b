import argparse
import json
import sys
import tomllib
from pathlib import Path

from .netlist import render
from .pcell_limits import NPN_LE_UM, NPN_WE_UM, npn_problems
from .sizing import SizingError, size_mos

TAIL_MIRROR_KEYS = {"name", "id_out_ua", "l_um", "ic", "outputs", "units_out", "units_ref"}
TAIL_MIRROR_OPTIONAL = {"max_finger_um", "dummies_per_end"}
HBT_PAIR_KEYS = {"name", "nx"}
HBT_PAIR_OPTIONAL = {"le_um", "we_um"}


# CASE CHECKS
def _check_keys(case, required, optional):
    if not isinstance(case, dict):
        raise SizingError(f"{case!r} is not a table of keys")
    missing = sorted(required - set(case))
    unknown = sorted(set(case) - required - optional)
    problems = []
    if missing:
        problems.append(f"lacks {', '.join(missing)}")
    if unknown:
        problems.append(f"has unknown keys {', '.join(unknown)} (known are {', '.join(sorted(required | optional))})")
    if problems:
        raise SizingError("; ".join(problems))
    if not isinstance(case["name"], str) or not case["name"]:
        raise SizingError(f"name = {case['name']!r} must be a cell name")


def _number(case, key):
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{key} = {value!r} must be a positive number")
    return float(value)


def _whole(case, key, least, even=False):
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (even and value % 2):
        kind = "an even whole number" if even else "a whole number"
        raise SizingError(f"{key} = {value!r} must be {kind} of at least {least}")
    return value


# PRIMITIVES
def tail_mirror(case):
    _check_keys(case, TAIL_MIRROR_KEYS, TAIL_MIRROR_OPTIONAL)
    outputs = _whole(case, "outputs", 1)
    units_out = _whole(case, "units_out", 2, even=True)
    units_ref = _whole(case, "units_ref", 2, even=True)
    dummies = _whole({"dummies_per_end": 1, **case}, "dummies_per_end", 1)
    sizing = {"max_finger_um": _number(case, "max_finger_um")} if "max_finger_um" in case else {}

    # each unit carries an equal share of its device's current
    unit = size_mos(_number(case, "id_out_ua") * 1e-6 / units_out, _number(case, "l_um"), _number(case, "ic"),
                    **sizing)
    units = {"IREF": units_ref}
    units.update({f"OUT{k}": units_out for k in range(1, outputs + 1)})
    return {
        "cell": case["name"],
        "kind": "tail_mirror",
        "model": unit.model,
        "l_um": unit.l_um,
        "w_unit_um": unit.w_um,
        "ng_unit": unit.ng,
        "units": units,
        "dummies_per_end": dummies,
        "ports": ["IREF"] + [f"OUT{k}" for k in range(1, outputs + 1)] + ["VSS"],
        "id_out_a": unit.id_a * units_out,
        "id_ref_a": unit.id_a * units_ref,
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "n": unit.n,
        "i0_a": unit.i0_a,
    }


def hbt_pair(case):
    _check_keys(case, HBT_PAIR_KEYS, HBT_PAIR_OPTIONAL)
    problems = npn_problems(case["nx"], case.get("le_um", NPN_LE_UM), case.get("we_um", NPN_WE_UM))
    if problems:
        raise SizingError("; ".join(problems))
    return {
        "cell": case["name"],
        "kind": "hbt_pair",
        "model": "npn13G2",
        "nx": case["nx"],
        "le_um": NPN_LE_UM,
        "we_um": NPN_WE_UM,
        "ports": ["C1", "C2", "B1", "B2", "E", "VSS"],
    }


RESOLVERS = {"tail_mirror": tail_mirror, "hbt_pair": hbt_pair}


def load_cases(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"cases file {path} is missing")
    try:
        cases = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"cases file {path} is not valid TOML: {error}") from error
    unknown = set(cases) - set(RESOLVERS)
    if unknown:
        raise SizingError(f"cases file {path} names unknown primitives: {', '.join(sorted(unknown))}")
    resolved = []
    for kind, entries in cases.items():
        if not isinstance(entries, list):
            raise SizingError(f"{path}: {kind} must be an array of tables, [[{kind}]]")
        for index, entry in enumerate(entries, 1):
            name = entry.get("name", "?") if isinstance(entry, dict) else "?"
            try:
                resolved.append(RESOLVERS[kind](entry))
            except SizingError as error:
                raise SizingError(f"{path}: case '{name}' ({kind} {index}): {error}") from error
    names = [params["cell"] for params in resolved]
    if len(set(names)) != len(names):
        raise SizingError(f"cases file {path} repeats a cell name")
    return resolved


def main(argv=None):
    parser = argparse.ArgumentParser(description="write layout parameters and schematics for every case")
    parser.add_argument("cases", nargs="?", default="tests/cases/primitives.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and exit")
    args = parser.parse_args(argv)

    try:
        resolved = load_cases(args.cases)
    except SizingError as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1
    if args.list:
        print(" ".join(params["cell"] for params in resolved))
        return 0
    out = Path(args.out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for params in resolved:
        (out / "cells" / f"{params['cell']}.json").write_text(json.dumps(params, indent=2) + "\n")
        (out / "netlist" / f"{params['cell']}.spice").write_text(render(params))
    return 0


if __name__ == "__main__":
    sys.exit(main())

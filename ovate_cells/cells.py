import argparse
import json
import tomllib
from pathlib import Path

from .layout.pcell_limits import NPN_LE_UM, NPN_NX_MAX, NPN_NX_MIN, NPN_WE_UM
from .netlist import render
from .sizing import SizingError, size_mos

def _require(case, keys):
    missing = [key for key in keys if key not in case]
    if missing:
        raise SizingError(f"case '{case.get('name', '?')}' lacks {', '.join(missing)}")


def _even_count(case, key):
    count = case[key]
    if not isinstance(count, int) or count < 2 or count % 2:
        raise SizingError(f"case '{case['name']}': {key} = {count} must be an even whole number of at least 2")
    return count


def tail_mirror(case):
    _require(case, ("name", "id_out_ua", "l_um", "ic", "outputs", "units_out", "units_ref"))
    outputs = case["outputs"]
    if not isinstance(outputs, int) or outputs < 1:
        raise SizingError(f"case '{case['name']}': outputs = {outputs} must be a whole number of at least 1")
    units_out = _even_count(case, "units_out")
    units_ref = _even_count(case, "units_ref")

    # each unit carries an equal share of its device's current
    unit = size_mos(case["id_out_ua"] * 1e-6 / units_out, case["l_um"], case["ic"],
                    max_finger_um=case.get("max_finger_um", 10.0))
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
        "dummies_per_end": 1,
        "ports": ["IREF"] + [f"OUT{k}" for k in range(1, outputs + 1)] + ["VSS"],
        "id_out_a": unit.id_a * units_out,
        "id_ref_a": unit.id_a * units_ref,
        "ic": round(unit.ic, 4),
        "gm_over_id": round(unit.gm_over_id, 3),
        "n": unit.n,
        "i0_a": unit.i0_a,
    }


def hbt_pair(case):
    _require(case, ("name", "nx"))
    nx = case["nx"]
    if not isinstance(nx, int) or not NPN_NX_MIN <= nx <= NPN_NX_MAX:
        raise SizingError(f"case '{case['name']}': nx = {nx} is outside {NPN_NX_MIN} to {NPN_NX_MAX}, which the npn13G2 PCell draws")
    return {
        "cell": case["name"],
        "kind": "hbt_pair",
        "model": "npn13G2",
        "nx": nx,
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
        resolved.extend(RESOLVERS[kind](entry) for entry in entries)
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

    resolved = load_cases(args.cases)
    if args.list:
        print(" ".join(params["cell"] for params in resolved))
        return
    out = Path(args.out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for params in resolved:
        (out / "cells" / f"{params['cell']}.json").write_text(json.dumps(params, indent=2) + "\n")
        (out / "netlist" / f"{params['cell']}.spice").write_text(render(params))


if __name__ == "__main__":
    main()

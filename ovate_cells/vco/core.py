import argparse
import json
import sys
from pathlib import Path

from ..cells.cases import DEFAULT_CASES, load_cases
from ..cells.common import CaseError
from ..sizing.core import SizingError
from .tails import TABLE, read_sizing, read_table

STAGES = 4
PORTS = ["VDD", "VSS", "EN", "IMAIN", "ILATCH", "IBUF", "IBIAS", "OUTP", "OUTN"]
LINES = ("main", "latch", "buffer")
WIDTH_TOLERANCE = 0.02      # a case's unit split against the table's finger split

# role in the core, the table's row and the reference row of a tail group
TAILS = {"main_tails": ("main_tail", "main_ref"), "latch_tails": ("latch_tail", "latch_ref"),
         "buffer_tail": ("buffer_tail", "buffer_ref")}
PARTS = {"main_pair": "main_pair", "latch_pair": "latch_pair", "buffer_pair": "buffer_pair",
         "ring_load": "ring_load", "buffer_load": "buffer_load", "node_cap": "node_cap"}
COUNTS = {"main_tail": STAGES, "latch_tail": STAGES, "buffer_tail": 1, "main_pair": STAGES, "latch_pair": STAGES,
          "buffer_pair": 1, "ring_load": STAGES, "buffer_load": 1, "node_cap": 2 * STAGES}

# The replica references: one replica, offset chain and amplifier on each tail line, drawn by the VCO's own
# generator. Each MOS row counts its devices over the three lines, and each resistor row is one line's.
REPLICA_CELL = "vco_core"
REPLICA_MOS = {"bias_ref": 1, "chain_sink": 3, "ota_tail": 3, "ota_pair": 6, "ota_load": 12, "ota_mirror": 6,
               "ota_header": 3, "chain_header": 3, "base_pulldown": 3, "line_pulldown": 3, "inverter_n": 1,
               "inverter_p": 1}
REPLICA_HBT = ("replica", 3)
REPLICA_RESISTORS = ("offset", "chain", "collector")    # rows offset_main, chain_main, collector_main, ...


class CoreError(ValueError):
    pass


def _close(a, b, tolerance=1e-6):
    return abs(a - b) <= tolerance * max(abs(a), abs(b), 1e-30)


# AGREEMENT OF TABLE AND CASES
def _tail_problems(case, tail_row, ref_row, tail, reference):
    problems = []
    outputs = [port for port in case["ports"] if port.startswith("OUT")]
    if len(outputs) != tail_row["count"]:
        problems.append(f"{len(outputs)} outputs for {tail_row['count']} {tail_row['device']}")
    if not _close(case["id_out_a"], tail_row["id_ua"] * 1e-6):
        problems.append(f"{case['id_out_a'] * 1e6:g} uA per output against {tail_row['id_ua']:g} uA")
    for key in ("l_um", "section", "temp_c"):
        if case[key] != tail_row[key]:
            problems.append(f"{key} {case[key]} against {tail_row[key]}")
    if case["model"] != tail_row["model"]:
        problems.append(f"model {case['model']} against {tail_row['model']}")
    ratio = case["units"][outputs[0]] / case["units"]["IREF"] if outputs else 0.0
    if not _close(ratio, tail_row["id_ua"] / ref_row["id_ua"]):
        problems.append(f"ratio 1:{ratio:g} against 1:{tail_row['id_ua'] / ref_row['id_ua']:g}")
    drawn = case["w_unit_um"] * case["units"][outputs[0]] if outputs else 0.0
    if abs(drawn - tail.w_um) > WIDTH_TOLERANCE * tail.w_um:
        problems.append(f"tail width {drawn:.2f} um against {tail.w_um:.2f} um from the sizing module")
    finger = case["w_unit_um"] / case["ng_unit"]
    if abs(finger - reference.w_finger_um) > WIDTH_TOLERANCE * reference.w_finger_um:
        problems.append(f"finger {finger:.2f} um against the reference's {reference.w_finger_um:.2f} um")
    return problems


def _part_problems(case, row):
    model = row["model"]
    if case["model"] != model:
        return [f"model {case['model']} against {model}"]
    if model == "npn13G2":
        return [] if case["nx"] == row["nx"] else [f"Nx {case['nx']} against {row['nx']}"]
    problems = []
    if not (_close(case["unit_w_um"], row["w_um"]) and _close(case["unit_l_um"], row["l_um"])):
        problems.append(f"unit {case['unit_w_um']:g} x {case['unit_l_um']:g} um against {row['w_um']:g} x {row['l_um']:g} um")
    units = case["units_per_load"] if model == "rppd" else case["units"]
    if model == "rppd" and case["parallel"] != 1:
        problems.append(f"{case['parallel']} units in parallel, where the table counts series units only")
    if units != row["units"]:
        problems.append(f"{units} units against {row['units']}")
    return problems


def _replica(rows, sizes, table):
    """Sizes of the replica references' devices, each from its table row."""
    def row_of(name, models, count):
        if name not in rows:
            raise CoreError(f"{table}: no {name} row, which the replica references need")
        row = rows[name]
        if row["model"] not in models or row["count"] != count or row["cell"] != REPLICA_CELL:
            raise CoreError(f"{table}: {name} must be {count} x {' or '.join(models)} drawn by {REPLICA_CELL}, "
                            f"not {row['count']} x {row['model']} by {row['cell']}")
        return row

    devices = {}
    for name, count in REPLICA_MOS.items():
        row_of(name, ("sg13_lv_nmos", "sg13_lv_pmos"), count)
        size = sizes[name].size
        devices[name] = {"model": size.model, "w_um": size.w_um, "l_um": size.l_um, "ng": size.ng,
                         "id_ua": size.id_a * 1e6, "ic": size.ic}
    hbt = row_of(REPLICA_HBT[0], ("npn13G2",), REPLICA_HBT[1])
    lines = {}
    for line in LINES:
        lines[line] = {}
        for kind in REPLICA_RESISTORS:
            row = row_of(f"{kind}_{line}", ("rppd",), 1)
            lines[line][kind] = {"w_um": row["w_um"], "l_um": row["l_um"], "units": row["units"]}
    return {"devices": devices, "nx": hbt["nx"], "lines": lines}


def resolve(table=TABLE, cases=DEFAULT_CASES):
    """The core's parameters: every part is the primitive case that its table row names, held to that row."""
    try:
        rows = read_table(table)
        sizes = read_sizing(table)
        resolved = {params["cell"]: params for params in load_cases(cases)}
    except (SizingError, CaseError) as error:
        raise CoreError(str(error)) from error

    def case_of(device):
        if device not in rows:
            raise CoreError(f"{table}: no {device} row, which the VCO core needs")
        row = rows[device]
        if row["count"] != COUNTS.get(device, row["count"]):
            raise CoreError(f"{table}: {device} counts {row['count']}, the core has {COUNTS[device]}")
        if row["cell"] not in resolved:
            raise CoreError(f"{table}: {device} names the cell {row['cell']}, which no case in {cases} draws")
        return resolved[row["cell"]]

    parts = {}
    for role, (tail_name, ref_name) in TAILS.items():
        case = case_of(tail_name)
        if rows[ref_name]["cell"] != rows[tail_name]["cell"]:
            raise CoreError(f"{table}: {ref_name} and {tail_name} must be drawn in one cell")
        problems = _tail_problems(case, rows[tail_name], rows[ref_name], sizes[tail_name].size, sizes[ref_name].size)
        if problems:
            raise CoreError(f"case {case['cell']} does not draw rows {tail_name} and {ref_name}: " + "; ".join(problems))
        parts[role] = case
    for role, device in PARTS.items():
        case = case_of(device)
        problems = _part_problems(case, rows[device])
        if problems:
            raise CoreError(f"case {case['cell']} does not draw row {device}: " + "; ".join(problems))
        parts[role] = case
    return {"cell": "vco_core", "kind": "vco_core", "generator": "hdl21", "schematic": "ovate_cells.vco.schematic",
            "sources": "design/vco/sizing.csv and tests/cases", "ports": PORTS, "stages": STAGES, "parts": parts,
            "replica": _replica(rows, sizes, table)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the parameters of the VCO core")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--cases", default=DEFAULT_CASES)
    parser.add_argument("--out", default="build/vco")
    args = parser.parse_args(argv)
    try:
        params = resolve(args.table, args.cases)
    except CoreError as error:
        sys.stderr.write(f"ERROR: {error}\n")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "vco_core.json").write_text(json.dumps(params, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import sys
from pathlib import Path

from ..cells.cases import template
from ..sizing.passives import rppd_resistance

NAME = "vco_core"
TEMPLATE = Path(__file__).with_name("vco_core.sp.j2")
ITOT_UA = 340               # ring current per stage at tt
IBUF_UA = 250
KICK_MV = 30
CLOAD_FF = 50
STEP_PS = 2
START_NS = 10               # counting window
STOP_NS = 30
MIN_RISES = 4               # fewer rising crossings in the window is a stopped ring


def _ratio(part):
    outputs = [port for port in part["ports"] if port.startswith("OUT")]
    return part["units"][outputs[0]] / part["units"]["IREF"]


def _probes(role, part, output):
    """The drain current of one tail output, as the sum of its units' PSP currents."""
    count = part["units"][output]
    return [f"@n.xdut.x{role}.xm{output.lower()}_{k}.nsg13_lv_nmos[ids]" for k in range(1, count + 1)]


def deck(params, wrdata=None):
    parts = params["parts"]
    stages = list(range(1, params["stages"] + 1))
    load = parts["ring_load"]
    rl_ohm = rppd_resistance(load["unit_w_um"], load["unit_l_um"]) * load["series"] / load["parallel"]

    tails, probes = [], []
    for name, role, meter in (("imain", "main_tails", "vimain"), ("ilatch", "latch_tails", "vilatch"),
                              ("ibuf", "buffer_tail", "vibuf")):
        terms = _probes(role, parts[role], "OUT1")
        probes += terms
        tails.append({"name": name, "sum": " + ".join(terms), "ratio": f"{_ratio(parts[role]):.6g}", "meter": meter})
    drains = [{"name": "main", "nodes": [f"xdut.emain{k}" for k in stages]},
              {"name": "latch", "nodes": [f"xdut.elatch{k}" for k in stages]},
              {"name": "buffer", "nodes": ["xdut.ebuf"]}]

    return template(TEMPLATE.name, TEMPLATE.parent).render(
        itot_ua=f"{ITOT_UA:g}", ibuf_ua=f"{IBUF_UA:g}", rl_ohm=f"{rl_ohm:.6g}", kick_mv=f"{KICK_MV:g}",
        cload_ff=f"{CLOAD_FF:g}", load_cell=load["cell"], main_ratio=f"{_ratio(parts['main_tails']):.6g}",
        latch_ratio=f"{_ratio(parts['latch_tails']):.6g}", buffer_ratio=f"{_ratio(parts['buffer_tail']):.6g}",
        stages=stages, probes=probes, tails=tails, drains=drains, step_ps=f"{STEP_PS:g}", start_ns=f"{START_NS:g}",
        stop_ns=f"{STOP_NS:g}", min_rises=MIN_RISES, wrdata=wrdata)


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the VCO core's study bench")
    parser.add_argument("params", nargs="?", default="build/vco/vco_core.json")
    parser.add_argument("--out", default="build/vco")
    args = parser.parse_args(argv)
    path = Path(args.params)
    if not path.is_file():
        sys.stderr.write(f"ERROR: {path} is missing; python -m ovate_cells.vco.core writes it\n")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{NAME}.sp").write_text(deck(json.loads(path.read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())

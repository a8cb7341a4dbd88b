import argparse
import json
import sys
from pathlib import Path

from ..cells.cases import template
from ..sizing.core import size_mos
from ..sizing.passives import rppd_resistance
from .tails import IX_CAP

NAME = "vco_core"
TEMPLATE = Path(__file__).with_name("vco_core.sp.j2")
ITOT_UA = 340               # ring current per stage at tt
IBUF_UA = 250
KICK_UA = 50                # current pulse of 100 ps into stage 1's P output
CLOAD_FF = 50
STEP_PS = 2
START_NS = 60               # counting window, after the replica loops have taken up the ring's start
STOP_NS = 80
MIN_RISES = 4               # fewer rising crossings in the window is a stopped ring
# The bench's PMOS mirrors that feed the collectors stand for the strong-inversion mirrors of the core
# reference. At IC 3 their drains loaded the main collector enough to cost the line 10 degrees of margin.
FEED_L_UM = 0.5
FEED_IC = 10.0
LINES = {"main": ("imain", "main_tails", "itot * (1 - ix) / {ratio}"),
         "latch": ("ilatch", "latch_tails", "itot * ix / {ratio}"),
         "buffer": ("ibuf", "buffer_tail", "ibuf / {ratio}")}
LINE_START_V = 0.45         # the start given to each gate line; a start on the collectors failed at tt, Ix = 0


def _ratio(part):
    outputs = [port for port in part["ports"] if port.startswith("OUT")]
    return part["units"][outputs[0]] / part["units"]["IREF"]


def _probes(line, part, output, prefix="xdut."):
    """The drain current of one tail output, as the sum of its units' PSP currents."""
    count = part["units"][output]
    return [f"@n.{prefix}x{line}_line.xtails.xm{output.lower()}_{k}.nsg13_lv_nmos[ids]" for k in range(1, count + 1)]


def load_ohm(parts):
    """One side of the ring load at res_typ, which the 1/R reference currents are scaled by."""
    load = parts["ring_load"]
    return rppd_resistance(load["unit_w_um"], load["unit_l_um"]) * load["series"] / load["parallel"]


def feed_pmos(current_a):
    """The bench's PMOS for a reference current at tt, as an instance's model and sizes."""
    size = size_mos(current_a, FEED_L_UM, FEED_IC, model="sg13_lv_pmos", section="mos_tt", temp_c=27.0)
    return f"sg13_lv_pmos w={size.w_um:g}u l={size.l_um:g}u ng={size.ng}"


def line_currents(params):
    """Each line's largest reference current at tt (A): the main line at Ix = 0, the latch line at the cap."""
    parts = params["parts"]
    return {"main": ITOT_UA * 1e-6 / _ratio(parts["main_tails"]),
            "latch": ITOT_UA * 1e-6 * IX_CAP / _ratio(parts["latch_tails"]),
            "buffer": IBUF_UA * 1e-6 / _ratio(parts["buffer_tail"])}


def nodeset(prefix="xdut."):
    return " ".join(f"v({prefix}line_{line})={LINE_START_V:g}" for line in LINES)


def branches():
    """Each replica branch's current: the collector's feed, and the drain current of the amplifier's and the
    offset chain's headers, which the deck saves."""
    found = []
    for line, (port, _, _) in LINES.items():
        found.append({"name": f"rep_{line}", "probe": f"i(v{port})", "saved": None})
        for part, device in (("ota", "xmota_header"), ("chain", "xmchain_header")):
            saved = f"@n.xdut.x{line}_line.xreplica.{device}.nsg13_lv_pmos[ids]"
            found.append({"name": f"{part}_{line}", "probe": f"abs({saved})", "saved": saved})
    return found


def deck(params, wrdata=None):
    parts = params["parts"]
    stages = list(range(1, params["stages"] + 1))
    load = parts["ring_load"]
    rl_ohm = load_ohm(parts)

    tails, probes = [], []
    for name, role, meter, line in (("imain", "main_tails", "vimain", "main"),
                                    ("ilatch", "latch_tails", "vilatch", "latch"), ("ibuf", "buffer_tail", "vibuf", "buffer")):
        terms = _probes(line, parts[role], "OUT1")
        probes += terms
        tails.append({"name": name, "sum": " + ".join(terms), "ratio": f"{_ratio(parts[role]):.6g}", "meter": meter})
    drains = [{"name": "main", "nodes": [f"xdut.emain{k}" for k in stages]},
              {"name": "latch", "nodes": [f"xdut.elatch{k}" for k in stages]},
              {"name": "buffer", "nodes": ["xdut.ebuf"]}]

    currents = line_currents(params)
    feeds = [{"name": port, "gain": gain.format(ratio=f"{_ratio(parts[role]):.6g}"), "pmos": feed_pmos(currents[line])}
             for line, (port, role, gain) in LINES.items()]
    bias = params["replica"]["devices"]["bias_ref"]["id_ua"]
    return template(TEMPLATE.name, TEMPLATE.parent).render(
        itot_ua=f"{ITOT_UA:g}", ibuf_ua=f"{IBUF_UA:g}", rl_ohm=f"{rl_ohm:.6g}", kick_ua=f"{KICK_UA:g}",
        ibias_ua=f"{bias:g}", feeds=feeds, nodeset=nodeset(), branches=branches(),
        cload_ff=f"{CLOAD_FF:g}", load_cell=load["cell"], main_ratio=f"{_ratio(parts['main_tails']):.6g}",
        latch_ratio=f"{_ratio(parts['latch_tails']):.6g}", buffer_ratio=f"{_ratio(parts['buffer_tail']):.6g}",
        stages=stages, probes=probes, tails=tails, drains=drains, step_ps=f"{STEP_PS:g}", start_ns=f"{START_NS:g}",
        stop_ns=f"{STOP_NS:g}", min_rises=MIN_RISES, wrdata=wrdata)


LINE_TEMPLATE = Path(__file__).with_name("replica_line.sp.j2")
LINE_IX = {"main": 0.0, "latch": None, "buffer": 0.0}     # None: the latch line at the Ix cap
STEP_AT_NS = 20
STEP = 0.01                 # reference-current step, as a fraction
LINE_TRAN_STOP_NS = 520
LINE_TRAN_STEP_NS = 0.5
AC_POINTS, AC_START, AC_STOP = 40, "10k", "10g"


def line_deck(params, line, ix=None):
    """The loop-gain, step and power-down bench of one line's replica reference, on the line's own tails."""
    parts = params["parts"]
    port, role, gain = LINES[line]
    tails = parts[role]
    outputs = [name for name in tails["ports"] if name.startswith("OUT")]
    if ix is None:
        ix = IX_CAP if LINE_IX[line] is None else LINE_IX[line]
    load = parts["ring_load"]
    rl_ohm = load_ohm(parts)
    bias = params["replica"]["devices"]["bias_ref"]
    return template(LINE_TEMPLATE.name, LINE_TEMPLATE.parent).render(
        line=line, itot_ua=f"{ITOT_UA:g}", ibuf_ua=f"{IBUF_UA:g}", ix=f"{ix:g}", rl_ohm=f"{rl_ohm:.6g}",
        ibias_ua=f"{bias['id_ua']:g}", step_at_ns=STEP_AT_NS, sense_units=list(range(1, load["series"] + 1)),
        sense_unit=f"w={load['unit_w_um']:g}u l={load['unit_l_um']:g}u",
        gain=gain.format(ratio=f"{_ratio(tails):.6g}"), pmos=feed_pmos(line_currents(params)[line]),
        bias_device=f"{bias['model']} w={bias['w_um']:g}u l={bias['l_um']:g}u ng={bias['ng']}",
        drains=[f"d{k}" for k in range(1, len(outputs) + 1)],
        line_start=f"{LINE_START_V:g}", ratio=f"{_ratio(tails):.6g}",
        probes=_probes(line, tails, "OUT1", prefix=""),
        ac_points=AC_POINTS, ac_start=AC_START, ac_stop=AC_STOP, step=f"{STEP:g}", step_pct=f"{STEP * 100:g}", tran_step_ns=LINE_TRAN_STEP_NS,
        tran_stop_ns=LINE_TRAN_STOP_NS)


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
    params = json.loads(path.read_text())
    (out / f"{NAME}.sp").write_text(deck(params))
    for line in LINES:
        (out / f"replica_{line}.sp").write_text(line_deck(params, line))
    return 0


if __name__ == "__main__":
    sys.exit(main())

from ..cases import template

NAME = "mos_pair"
NMOS_CM_FRACTION = 0.75     # gate common mode, of vdd, which leaves a tail about 0.3 V at ss_cold
PMOS_CM_FRACTION = 0.25
SWEEP_RANGE_MV = 200        # largest offset found, either sign
SWEEP_STEP_MV = 1


def connections(params, m):
    rail = "0" if params["model"] == "sg13_lv_nmos" else "vdd"
    nets = {"D1": f"d1_{m}", "D2": f"d2_{m}", "G1": f"g1_{m}", "G2": f"g2_{m}", "S": f"s_{m}", "B": rail}
    return " ".join(nets[port] for port in params["ports"])


def render(resolved, samples=0, seed=None):
    """The offset bench, or with samples > 0 a Monte Carlo of that many mismatch draws in one run."""
    pairs = []
    for params in resolved:
        if params["kind"] != "mos_pair":
            continue
        m = len(pairs) + 1
        pairs.append({
            "cell": params["cell"],
            "model": params["model"],
            "nmos": params["model"] == "sg13_lv_nmos",
            "tail_ua": f"{2 * params['id_a'] * 1e6:.6g}",
            "connections": connections(params, m),
        })
    if not pairs:
        raise ValueError("no MOS pair in the cases, so the mos_pair bench has nothing to measure")
    return template("mos_pair/bench.sp.j2").render(
        pairs=pairs, samples=samples, seed=seed,
        nmos_cm=f"{NMOS_CM_FRACTION:g}", pmos_cm=f"{PMOS_CM_FRACTION:g}",
        sweep=f"dc VID {-SWEEP_RANGE_MV:g} {SWEEP_RANGE_MV:g} {SWEEP_STEP_MV:g}")


def deck(resolved):
    return render(resolved)

from ..cases import template

NAME = "cascode_mirror"
SUPPLY_GAP_V = 0.1          # high point, output this far from the far supply

# The low point stands this far above the cell's vout_min_v. The EKV estimate leaves out mobility reduction,
# and ngspice puts the lv_branch mirror units 50 to 100 mV above it.
LOW_ALLOWANCE_V = 0.1

SIGN = {"VSS": -1, "VDD": 1}    # hold source current to output current


def deck(resolved):
    mirrors = []
    for params in resolved:
        if params["kind"] != "cascode_mirror":
            continue
        outputs = [port for port in params["ports"] if port.startswith("OUT")]
        mirrors.append({
            "cell": params["cell"],
            "nmos": params["rail"] == "VSS",
            "sign": SIGN[params["rail"]],
            "ports": params["ports"],
            "outputs": outputs,
            "id_ref_ua": f"{params['id_ref_a'] * 1e6:.6g}",
            "id_bias_ua": f"{params['id_bias_a'] * 1e6:.6g}" if "ICASC" in params["ports"] else None,
            "ratio": f"{params['units'][outputs[0]] / params['units']['IREF']:.6g}",
            "vout_low": f"{params['vout_min_v'] + LOW_ALLOWANCE_V:.3f}",
        })
    if not mirrors:
        raise ValueError("no cascode mirror in the cases, so the cascode mirror bench has nothing to measure")
    probes = [(m, mirror, out) for m, mirror in enumerate(mirrors, 1) for out in mirror["outputs"]]
    return template("cascode_mirror/bench.sp.j2").render(mirrors=mirrors, probes=probes,
                                                         supply_gap=f"{SUPPLY_GAP_V:g}")

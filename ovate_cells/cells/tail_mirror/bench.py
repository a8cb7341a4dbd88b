from ..cases import template

NAME = "mirror"
TAIL_VDS_LOW_V = 0.17  # VCO tail node at ss and -40 C, 1.08 V less one VBE


def deck(resolved):
    mirrors = []
    for params in resolved:
        if params["kind"] != "tail_mirror":
            continue
        outputs = [port for port in params["ports"] if port.startswith("OUT")]
        mirrors.append({
            "cell": params["cell"],
            "outputs": outputs,
            "id_ref_ua": f"{params['id_ref_a'] * 1e6:.6g}",
            "ratio": f"{params['units'][outputs[0]] / params['units']['IREF']:.6g}",
        })
    if not mirrors:
        raise ValueError("no tail mirror in the cases, so the mirror bench has nothing to measure")
    return template("tail_mirror/bench.sp.j2").render(mirrors=mirrors, tail_vds_low=f"{TAIL_VDS_LOW_V:g}")

import argparse
from pathlib import Path

from .cells import load_cases
from .netlist import _environment

TAIL_VDS_LOW_V = 0.17  # VCO tail node at ss and -40 C, 1.08 V less one VBE


def mirror_bench(resolved):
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
    template = _environment.get_template("mirror_bench.sp.j2")
    return template.render(mirrors=mirrors, tail_vds_low=f"{TAIL_VDS_LOW_V:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write benches/mirror.sp from the primitive cases")
    parser.add_argument("cases", nargs="?", default="tests/cases/primitives.toml")
    parser.add_argument("--out", default="benches/mirror.sp")
    args = parser.parse_args(argv)
    Path(args.out).write_text(mirror_bench(load_cases(args.cases)))


if __name__ == "__main__":
    main()

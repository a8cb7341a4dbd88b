import argparse
from pathlib import Path

from .cells import load_cases
from .netlist import _environment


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
    return _environment.get_template("mirror_bench.sp.j2").render(mirrors=mirrors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write benches/mirror.sp from the primitive cases")
    parser.add_argument("cases", nargs="?", default="tests/cases/primitives.toml")
    parser.add_argument("--out", default="benches/mirror.sp")
    args = parser.parse_args(argv)
    Path(args.out).write_text(mirror_bench(load_cases(args.cases)))


if __name__ == "__main__":
    main()

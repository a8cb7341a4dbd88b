import argparse
import itertools
import time

import numpy as np

from .core import size_mos
from .kit import MOS_SECTIONS
from .operating_point import simulate


def queries(count):
    rng = np.random.default_rng(7)
    models = itertools.cycle(("sg13_lv_nmos", "sg13_lv_pmos"))
    sections = itertools.cycle(MOS_SECTIONS)
    for _ in range(count):
        yield dict(id_a=float(rng.uniform(20e-6, 500e-6)), l_um=float(rng.choice((0.5, 1.0, 2.0, 3.2, 5.0))),
                   ic=float(rng.uniform(0.1, 10.0)), model=next(models), section=next(sections),
                   temp_c=float(rng.choice((-40.0, 27.0, 85.0))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="time sizing queries against one ngspice operating point")
    parser.add_argument("--count", type=int, default=10000)
    parser.add_argument("--run-dir", default="build/sizing/bench")
    args = parser.parse_args(argv)

    points = list(queries(args.count))
    size_mos(**points[0])
    start = time.perf_counter()
    for point in points:
        size_mos(**point)
    sizing = time.perf_counter() - start

    start = time.perf_counter()
    simulate(size_mos(**points[0]), 0.6, args.run_dir)
    spice = time.perf_counter() - start
    print(f"{args.count} sizing queries: {sizing:.2f} s ({sizing / args.count * 1e6:.0f} us each)")
    print(f"one ngspice operating point (sweep, bias and op): {spice * 1e3:.0f} ms")
    print(f"one operating point costs as much as {spice / (sizing / args.count):.0f} queries")


if __name__ == "__main__":
    main()

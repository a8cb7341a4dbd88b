# ovate-cells

ovate-cells is a Python library of IHP SG13G2 layout primitives, and the PLL blocks built from them. The first block is a four-stage HBT CML ring VCO on 1.2 V that the radio powers down between bursts. Every MOS is sized from its drain current, channel length and inversion coefficient (IC), and its width follows from those through `ovate_cells.sizing`. No width is typed in.

## Commands

```
make          # builds every netlist, bench and layout from source into build/, and runs the layout check and our own measurements on each
make test     # runs pytest on every core and both sign-off runs (signoff/primitives.toml, signoff/vco.toml)
```

On a fresh clone these two commands do all the set-up. The first call creates two Python environments: `.venv` from `pyproject.toml`, with the project and its test packages, and `.venv-hdl21` on Python 3.11 from `requirements-hdl21.txt`, with the pinned Hdl21 packages. A later change to either file installs that environment again, and `make distclean` removes both. HOME may be empty. pytest runs one worker per core that make may use (`nproc`, so a `taskset` limit holds), each test file on one worker, and `make test JOBS=1` runs it serially. `.ci/run` checks the system packages and tools, runs `make test` and prints `signoff/pending`. On a clean clone with an empty HOME, `.ci/run` took 414 s on 8 cores (commit 0a71154) and 583 s on 2 (`taskset -c 0,1`, commit 81fddb9, which changes only the VCO note), of which pytest took 291 and 444 s. The VCO core's two ring transients of 80 ns and the operating-point check after them hold one pytest worker for about 290 s, which sets pytest's time on 8 cores. The Ix sweeps and the main-tail trade run outside CI (`make vco-stop` took 11 minutes on 8 cores).

Each sign-off run ends in one verdict line:

| Verdict | Meaning |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge. Only this is signed off. |
| SIGNOFF OPEN | every check that failed stands on `signoff/pending`. The run exits 0. |
| SIGNOFF FAIL | a check failed that is not on the pending list, or a met row was missed again |

A check that has nothing to judge reports N/A with its reason (no LEF handed over, no goal listed) and counts as passed. While `signoff/pending` holds rows for the VCO and the primitives, `make test` ends SIGNOFF OPEN. The lock check compares `signoff/*.limits.toml` with the locked specification only where the shared lock folder sits beside the checkout, and reports N/A elsewhere.

The sizing studies have targets of their own, outside CI: `make sizing-tables` rewrites the committed corner tables, `make exploration` repeats the reference paper's exploration and writes its plot under build/, `make vco-sizing` prints the VCO's tail sizes and their mismatch split, and `make bench-sizing` times the sizing against ngspice. The VCO core's schematic studies run every corner of `signoff/vco.toml`, one ngspice run a core: `make vco-trade` compares three main-tail sizes, `make vco-corners` gives the frequency, swing, tail currents and supply by branch at Ix = 0 and at the Ix cap, `make vco-stop` sweeps Ix to the stop point, `make vco-offsets` tries three offset resistors on each replica line, and `make vco-loops` gives each replica loop's gain, step settling and power-down current. The VCO note in doc/ holds their tables. `make views` copies the built schematics and benches over the committed ones, which signoff's rebuilt check compares, and `make pictures` draws every built layout into `doc/pictures`. The Sizing note in doc/ describes the studies.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | DC sweeps for the sizing tables, and every bench |
| KLayout (`klayout -zz -r`) | layout generators that place the kit's SG13_dev PCells |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks (`PDK_ROOT` defaults to /opt/pdk) |
| Python 3.11 with numpy, scipy, matplotlib, Jinja2, pytest, pytest-xdist and the klayout module (`.venv`) | sizing module, case reader, Jinja2 schematics, benches, tests |
| Python 3.11 with hdl21 7.0.0, vlsir 7.0.0, vlsirtools 7.0.0 and ihp-hdl21 7.0.0 (`.venv-hdl21`) | Hdl21 schematics |

The registry serves all four Hdl21 packages at the versions pinned in `requirements-hdl21.txt`, so none was replaced. The main package imports without Hdl21. Each cell names its generator in its `params.py`, and the main environment never falls back from Hdl21 to Jinja2 on its own: `python -m ovate_cells.hdl21` run without Hdl21 stops with an error that names `.venv-hdl21`.

| Cell kind | Schematic from | Jinja2 template | Layout |
|---|---|---|---|
| tail_mirror | Hdl21 | yes, held to the Hdl21 netlist by `tests/test_generators.py` | klayout.db |
| hbt_pair | Hdl21 | yes, held to the Hdl21 netlist by `tests/test_generators.py` | klayout.db |
| cascode_mirror | Hdl21 | no | klayout.db |
| mos_pair | Hdl21 | no | klayout.db |
| mim_array | Hdl21 | no | klayout.db |
| rppd_load | Hdl21 | no | klayout.db |
| guard_ring | Hdl21 (a port only) | no | klayout.db |

ihp-hdl21's NPN13G2 carries no emitter size, and the model's default emitter (0.96 × 0.12 µm) is not the one the PCell draws (0.9 × 0.07 µm), so `ovate_cells/hdl21.py` declares npn13G2 with le and we. The MOS, rppd and cap_cmim devices are ihp-hdl21's own.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ovate_cells/sizing` | corner tables from ngspice sweeps (`make sizing-tables`), W from ID, L and IC, gm/ID, VDSAT, gain and fTi, Pelgrom mismatch, npn13G2, the reference paper's exploration |
| `ovate_cells/vco` | the VCO core's Hdl21 generator (`core.py` holds each part to the sizing table, `schematic.py` with the replica references), its study bench and replica line benches (`bench.py`, `vco_core.sp.j2`, `replica_line.sp.j2`), the main-tail trade (`trade.py`), the corner studies (`study.py`) and the tail sizing (`make vco-sizing`) |
| `design/vco` | the VCO's sizing table of every core device and the committed `vco_core.spice` |
| `ovate_cells/cells/<kind>` | one folder per primitive: `params.py` (case to parameters, with W from the sizing module), `schematic.py` (Hdl21), `schematic.spice.j2` (Jinja2, where kept), `layout.py` (klayout.db), `bench.py` and `bench.sp.j2` (its bench) |
| `ovate_cells/cells/cases.py` | reads `tests/cases/primitives/*.toml` and writes each cell's parameters and Jinja2 schematic |
| `ovate_cells/hdl21.py` | the kit's devices in Hdl21 and the writer of the Hdl21 schematics, run in `.venv-hdl21` |
| `ovate_cells/layout` | layout helpers shared by the generators, the guard rings (`rings.py`), the merge script and the picture script |
| `ovate_cells/checks` | the layout check (centroids, dummies, guard rings) and our own LU.b and wide-metal spacing measurements, run by make on every GDS beside the kit's DRC (LU.b on every cell with front-end layers, so not on the MIM arrays) |
| `ovate_cells/kit.py` | the kit's names and sections, and the one table of what its PCells draw and its models cover |
| `benches` | plain ngspice decks that `signoff` runs, typed out by `python -m ovate_cells.benches` |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `doc` | design review and notes |
| `tests` | pytest; `cases/` for our own inputs, `fixtures/` for files from elsewhere, `faults/` for planted bugs |

## Status

What is not yet met or built stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

# ovate-cells

ovate-cells is a Python library of IHP SG13G2 layout primitives, and the PLL blocks built from them. The first block is a four-stage HBT CML ring VCO on 1.2 V that the radio powers down between bursts. Every MOS is sized from its drain current, channel length and inversion coefficient (IC), and its width follows from those through `ovate_cells.sizing`. No width is typed in.

## Commands

```
make          # builds every netlist, bench and layout from source into build/
make test     # runs pytest and both sign-off runs (signoff/primitives.toml, signoff/vco.toml)
```

On a fresh clone these two commands do all the set-up. The first call creates the Python environment in `.venv` from `pyproject.toml` and installs the project with its test packages into it, and any later change to `pyproject.toml` installs it again. HOME may be empty. `.ci/run` checks the system packages and tools, runs `make test` and prints `signoff/pending`.

Each sign-off run ends in one verdict line:

| Verdict | Meaning |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge. Only this is signed off. |
| SIGNOFF OPEN | every check that failed stands on `signoff/pending`. The run exits 0. |
| SIGNOFF FAIL | a check failed that is not on the pending list, or a met row was missed again |

A check that has nothing to judge reports N/A with its reason (no LEF handed over, no goal listed) and counts as passed. While `signoff/pending` holds rows for the VCO and the primitives, `make test` ends SIGNOFF OPEN. The lock check compares `signoff/*.limits.toml` with the locked specification only where the shared lock folder sits beside the checkout, and reports N/A elsewhere.

The sizing studies have targets of their own, outside CI: `make sizing-tables` rewrites the committed corner tables, `make exploration` repeats the reference paper's exploration and writes its plot under build/, `make vco-sizing` prints the VCO's tail sizes and their mismatch split, and `make bench-sizing` times the sizing against ngspice. `make views` copies the built schematics and the mirror bench over the committed ones, which signoff's rebuilt check compares. The Sizing note in doc/ describes the studies.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 | DC sweeps for the sizing tables, and every bench |
| KLayout (`klayout -zz -r`) | layout generators that place the kit's SG13_dev PCells |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | models, PCells and rule decks (`PDK_ROOT` defaults to /opt/pdk) |
| Python 3.11 with numpy, scipy, matplotlib, Jinja2, pytest and the klayout module | sizing module, netlist generators, tests |

The netlists are Jinja2 templates for now. Hdl21 with ihp-hdl21 is planned in its own environment and stands on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ovate_cells/sizing` | corner tables from ngspice sweeps (`make sizing-tables`), W from ID, L and IC, gm/ID, VDSAT, gain and fTi, Pelgrom mismatch, npn13G2, the reference paper's exploration |
| `ovate_cells/vco` | the VCO's tail sizing (`make vco-sizing`) |
| `design/vco` | the VCO's sizing table |
| `ovate_cells/netlist` | Jinja2 schematic templates |
| `ovate_cells/layout` | one klayout.db generator per primitive, and the merge script |
| `ovate_cells/pcell_limits.py` | the one table of what the kit's PCells draw and its models cover |
| `ovate_cells/cells.py` | turns `tests/cases/primitives.toml` into layout parameters and schematics |
| `benches` | plain ngspice decks that `signoff` runs on the extracted netlists, typed out by `python -m ovate_cells.benches` |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `doc` | design review and notes |
| `tests` | pytest; `cases/` for our own inputs, `fixtures/` for files from elsewhere, `faults/` for planted bugs |

## Status

What is not yet met or built stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

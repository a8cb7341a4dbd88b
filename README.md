# ovate-cells

ovate-cells is a Python library of IHP SG13G2 layout primitives, and the PLL blocks built from them. The first block is a four-stage HBT CML ring VCO on 1.2 V that the radio powers down between bursts. Every MOS is sized from its drain current, channel length and inversion coefficient (IC), and its width follows from those through `ovate_cells.sizing`. No width is typed in.

## Commands

```
make          # builds every netlist and layout from source into build/
make test     # runs pytest and both sign-off runs (signoff/primitives.toml, signoff/vco.toml)
```

`.ci/run` installs what the build uses into `.venv`, runs `make test` and prints `signoff/pending`.

The sizing studies have targets of their own, outside CI: `make sizing-tables` rewrites the committed corner tables, `make exploration` repeats the reference paper's exploration and writes its plot under build/, `make vco-sizing` prints the VCO's tail sizes and their mismatch split, and `make bench-sizing` times the sizing against ngspice. The Sizing note in doc/ describes them.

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
| `ovate_cells/cells.py` | turns `tests/cases/primitives.toml` into layout parameters and schematics |
| `benches` | plain ngspice decks that `signoff` runs on the extracted netlists |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `doc` | design review and notes |
| `tests` | pytest; `cases/` for our own inputs, `fixtures/` for files from elsewhere, `faults/` for planted bugs |

## Status

What is not yet met or built stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

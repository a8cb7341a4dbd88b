# Primitives

The first two primitives are the cells at the centre of the VCO: the NMOS tail mirror and the npn13G2 differential pair. Each has a Jinja2 schematic template in `ovate_cells/netlist/templates` and a klayout.db generator in `ovate_cells/layout` that places SG13_dev PCells. The sizes are listed in `tests/cases/primitives.toml`, and `make` builds every one of them into `build/`.

## Sizing

Every MOS width comes from `ovate_cells.sizing.size_mos(ID, L, IC)`, which computes W = ID·L/(I0·IC) from the corner tables and splits W into fingers that the PCell draws. The method, the tables and their agreement with ngspice are described in the Sizing note.

## Tail mirror

The mirror is one diode-connected reference (IREF) and four outputs, all sg13_lv_nmos. Each device is split into equal units, and each unit is one PCell instance. The units sit in one row that reads the same from both ends (DUMMY OUT4 OUT3 OUT2 OUT1 IREF IREF OUT1 OUT2 OUT3 OUT4 DUMMY), so every device's centroid lies at the middle of the row. Units in the right half are mirrored, which keeps the row symmetric for an odd finger count. A dummy unit with every terminal on VSS closes each end, and a ptap ring surrounds the row.

The gates are contacted above the row to a Metal1 bus. Each drain goes down on Metal2 to its own Metal3 track below the ring, and the IREF straps also reach the gate bus, which makes the diode connection.

| Port | Description |
|---|---|
| IREF | reference drain and gate line |
| OUT1 to OUT4 | output drains |
| VSS | sources, bulk, dummies and the substrate ring |

The sizes and areas below come from `make` on commit 04568a5.

| Cell | ID per output | L | IC | Unit W (fingers) | Area |
|---|---|---|---|---|---|
| tail_mirror_s | 50 µA | 1.0 µm | 1.50 | 21.81 µm (3) | 1173 µm² |
| tail_mirror_t | 190 µA | 1.5 µm | 2.00 | 91.60 µm (10) | 4704 µm² |

tail_mirror_t is the main tail at mid-tuning (Im = Itot/2 with Itot = 380 µA), with 275 µm² of gate per output. The VCO's own tails are sized against the 0.8 % mismatch budget in the Sizing note (The VCO's first sizing).

The mirror bench (`benches/mirror.sp`, typed out by `python -m ovate_cells.benches`) feeds each reference from an ideal current source and prints two figures for each mirror, each the largest error of an output current against the drawn ratio. The first holds every output at the reference's own voltage, so it shows the wire drops only. The second holds a second copy's outputs at 0.17 V, the VCO tail's lowest working drain voltage at ss_cold. Its limit of 5 % is our own row, taken from the VCO's swing margin, because a tail that runs 5 % short takes 5 % off the ring swing.

`signoff run signoff/primitives.toml` on commit 04568a5 gave these figures on the extracted netlists with wire resistance (spec/values.csv of that run). Mismatch is not part of either row.

| Cell | Corner | Equal VDS (limit 1 %) | Outputs at 0.17 V (limit 5 %) |
|---|---|---|---|
| tail_mirror_s | tt | 0.043 % | 9.01 % |
| tail_mirror_s | ss_cold | 0.053 % | 15.30 % |
| tail_mirror_s | ff_hot | 0.036 % | 3.67 % |
| tail_mirror_t | tt | 0.037 % | 7.44 % |
| tail_mirror_t | ss_cold | 0.038 % | 12.45 % |
| tail_mirror_t | ff_hot | 0.038 % | 3.48 % |

The low-VDS row fails. The reference sits at its own VGS, well above 0.17 V, so the outputs lose current through their output conductance, and most at ss_cold, where VGS is highest. We keep the row failing on the pending list as a finding for the VCO, whose tail references are replicas with their drains at the tail's voltage (Design review, S8 and M2).

## HBT pair

The pair is two npn13G2 devices with the emitters joined, mirrored about the vertical axis. The two PCells' own substrate rings share their inner side, and that side carries contacts, so the pair is closed by a ptap ring in the shape of an eight. The emitters are joined by a Metal2 bar across the axis. Each collector leaves upward and each base downward on its own Metal2 stub.

| Port | Description |
|---|---|
| C1, C2 | collectors |
| B1, B2 | bases |
| E | joined emitters |
| VSS | substrate |

| Cell | Nx | Size | Area |
|---|---|---|---|
| hbt_pair_nx1 | 1 | 12.5 × 7.11 µm | 88.9 µm² |
| hbt_pair_nx2 | 2 | 16.2 × 7.11 µm | 115.2 µm² |

The PCell draws only the 0.9 × 0.07 µm emitter and Nx from 1 to 10. The LVS compares Nx, not the emitter size.

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC, LVS with device sizes, extraction (with wire resistance on the mirrors), the mirror bench at tt, ss_cold and ff_hot, and the rebuilt check of the committed schematics in `design/primitives` and of `benches/mirror.sp`. On commit 04568a5 every check passed except the low-VDS mirror row, which stands on the pending list, so `make test` ends SIGNOFF OPEN for the primitives. Antenna and density rules are not run by it.

The limits of what the PCells draw (L from 0.13 to 10 µm, fingers from 0.3 to 10 µm on a 10 nm grid, npn13G2 with Nx from 1 to 10 and the 0.9 × 0.07 µm emitter) are kept in one table, `ovate_cells/pcell_limits.py`. The sizing core, the case reader and both generators check against it, and `tests/test_cells.py` runs each generator one grid step past every limit. A case with an unknown key, a value of the wrong type or no dummies stops `make` with one message naming the case and the file.

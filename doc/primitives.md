# Primitives

The first two primitives are the cells at the centre of the VCO: the NMOS tail mirror and the npn13G2 differential pair. Each has a Jinja2 schematic template in `ovate_cells/netlist/templates` and a klayout.db generator in `ovate_cells/layout` that places SG13_dev PCells. The sizes are listed in `tests/cases/primitives.toml`, and `make` builds every one of them into `build/`.

## Sizing

Every MOS width comes from `ovate_cells.sizing.size_mos(ID, L, IC)`, which computes W = ID·L/(I0·IC) and splits W into fingers of at most 10 µm on the 10 nm grid. I0 and n are read from `ovate_cells/sizing/tables/mos_i0_n.csv`, which `make sizing-tables` writes from ngspice DC sweeps at VDS = 0.6 V. n is taken from the steepest subthreshold slope. IC at each bias then follows from the EKV relation gm/ID·n·UT = 2/(1 + sqrt(1 + 4·IC)), and I0 is the median of ID/(IC·W/L) over the points between IC = 0.3 and 3.

| L (µm) | n | I0 (µA) |
|---|---|---|
| 0.13 | 1.374 | 0.517 |
| 0.5 | 1.239 | 0.752 |
| 1.0 | 1.221 | 0.788 |
| 2.0 | 1.214 | 0.802 |
| 10 | 1.210 | 0.819 |

These are sg13_lv_nmos figures in mos_tt at 27 °C, from `make sizing-tables`. The other sections, the temperatures and the pmos are not extracted yet.

As a second simulation, `tests/test_sizing.py` sizes a 20 µA device at L = 1 µm and reads gm/ID from a fresh ngspice sweep. The simulated gm/ID was 19.55 V⁻¹ at IC = 1 against 19.57 V⁻¹ from the EKV relation, and 8.50 V⁻¹ at IC = 10 against 8.56 V⁻¹. A one-off run of the same comparison at IC = 0.1 gave 29.42 V⁻¹ against 29.01 V⁻¹. The test holds IC = 1 and 10 to 10 %.

## Tail mirror

The mirror is one diode-connected reference (IREF) and four outputs, all sg13_lv_nmos. Each device is split into equal units, and each unit is one PCell instance. The units sit in one row that reads the same from both ends (DUMMY OUT4 OUT3 OUT2 OUT1 IREF IREF OUT1 OUT2 OUT3 OUT4 DUMMY), so every device's centroid lies at the middle of the row. Units in the right half are mirrored, which keeps the row symmetric for an odd finger count. A dummy unit with every terminal on VSS closes each end, and a ptap ring surrounds the row.

The gates are contacted above the row to a Metal1 bus. Each drain goes down on Metal2 to its own Metal3 track below the ring, and the IREF straps also reach the gate bus, which makes the diode connection.

| Port | Description |
|---|---|
| IREF | reference drain and gate line |
| OUT1 to OUT4 | output drains |
| VSS | sources, bulk, dummies and the substrate ring |

| Cell | ID per output | L | IC | Unit W (fingers) | Area |
|---|---|---|---|---|---|
| tail_mirror_s | 50 µA | 1.0 µm | 1.50 | 21.15 µm (3) | 1158 µm² |
| tail_mirror_t | 190 µA | 1.5 µm | 2.00 | 89.28 µm (9) | 4435 µm² |

tail_mirror_t is the main tail at mid-tuning (Im = Itot/2 with Itot = 380 µA), with 268 µm² of gate per output. The tail sizing against the 0.8 % mismatch budget belongs to the full sizing module.

The mirror bench (`benches/mirror.sp`, typed out by `python -m ovate_cells.benches`) feeds each reference from an ideal current source and holds every output at the reference's voltage. It prints the largest error of an output current against the drawn ratio. In `signoff run signoff/primitives.toml` on the extracted netlists with wire resistance, the worst error was 0.052 % (tail_mirror_s at ss_cold), against the specification's 1 %. Mismatch is not part of this row.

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

`signoff run signoff/primitives.toml` runs the kit's DRC, LVS with device sizes, extraction (with wire resistance on the mirrors), the mirror bench at tt, ss_cold and ff_hot, and the rebuilt check of the committed schematics in `design/primitives`. It ended SIGNOFF PASS on this commit. Antenna and density rules are not run by it.

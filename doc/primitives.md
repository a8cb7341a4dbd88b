# Primitives

The primitives are the cells the VCO is built from. Each kind has a folder in `ovate_cells/cells` that holds its case reader (`params.py`), its Hdl21 schematic (`schematic.py`), its bench, and, where one is drawn, its klayout.db generator (`layout.py`) that places SG13_dev PCells. The sizes are listed in `tests/cases/primitives`, one file per kind, and `make` builds every one of them into `build/`.

| Kind | Cells | Layout |
|---|---|---|
| tail_mirror | tail_mirror_s, tail_mirror_t, tail_mirror_main, tail_mirror_latch, tail_mirror_buffer | common-centroid row or array |
| hbt_pair | hbt_pair_nx1, hbt_pair_nx2 | mirrored about one axis |
| cascode_mirror | cascode_mirror_itot, cascode_mirror_ix, cascode_mirror_s | common-centroid mirror row with the cascode row above |
| mos_pair | mos_pair_vtoi, mos_pair_p25, mos_pair_n40 | interdigitated row, ABBA or ABAB |
| mim_array | mim_node, mim_wide | common-centroid block with a ring of dummies |
| rppd_load | rppd_ring, rppd_buffer, rppd_wide | interleaved row with dummies |
| guard_ring | guard_ring_ptap, guard_ring_ntap | substrate or n-well ring |

Every drawn cell is read back by the layout check (Layout check, below), and `make pictures` draws each one into `doc/pictures`.

## Schematics

Every schematic is written by Hdl21 with ihp-hdl21's devices, in `.venv-hdl21`, and is a plain subcircuit that ngspice and signoff's LVS read. The tail mirror and the HBT pair also keep their Jinja2 templates, and `tests/test_generators.py` holds each template's netlist to the Hdl21 one, device by device, with nets and parameters compared as parsed values. ihp-hdl21's npn13G2 has no emitter size, so `ovate_cells/hdl21.py` declares its own with le and we, and writes the 0.9 × 0.07 µm emitter that the PCell draws.

Every cell is drawn. The benches that no row of the specification uses run with `signoff sim signoff/primitives.toml BENCH`, on the schematic with `--schematic` and on the extracted netlists without it.

## Guard rings

Every drawn cell closes its devices with a ring from `ovate_cells/layout/rings.py`. A substrate ring is Activ in pSD on VSS, and an n-well ring is Activ in NWell on the well's net, with the NWell over the ring and everything inside it. Both carry Metal1 over the whole ring and one row of contacts along its whole path. The narrowest ring (0.30 µm), the contact pitch and the pSD and NWell enclosures are read from the kit's own rule table, so a ring never holds a typed rule value. A ring encloses one box, or a row of boxes one ring width apart, which gives the HBT pair its eight. guard_ring_ptap (20 × 10 µm inside) and guard_ring_ntap (12 × 8 µm inside, 0.62 µm wide) are the ring drawn alone. A ring holds no device, which signoff's LVS refuses, so the rings are signed off inside the cells that use them and the standalone rings are checked by the layout check and `tests/test_guard_ring.py`.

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

### Two-dimensional arrays

With `rows` above 1 the units are placed in an array. The row sequence is folded into the rows line by line, which maps every slot onto its image through the centre of the array, so every device's centroid lies at the centre in x and in y, and a device with an odd count takes the centre slot. A ring of dummy units closes the array (a dummy at both ends of every row and a full row of dummies above and below). Each row has its own gate bar and bus, the drains reach Metal3 tracks laid over the row's units, and side buses on Metal2 take every net to the port tracks below the ring. Every row's VSS rail is a substrate tie, because the first array failed LU.b with the ring alone, which left the middle more than 20 µm from a tie.

The VCO's tails are drawn from the sizing table at mos_ss and −40 °C (Sizing note, The VCO's sizing).

| Cell | ID per output | Units per output / reference | Unit W (fingers), L | Array | Size | Area |
|---|---|---|---|---|---|---|
| tail_mirror_main | 128.5 µA, reference 64.25 µA | 10 / 5 | 18.28 µm (2 × 9.14), 3.2 µm | 5 × 9 active, 7 × 11 with dummies | 97.06 × 89.89 µm | 8725 µm² |
| tail_mirror_latch | 177.5 µA, reference 22.2 µA | 16 / 2 | 16.08 µm (2 × 8.04), 1.3 µm | 6 × 11 active, 8 × 13 with dummies | 63.78 × 92.85 µm | 5922 µm² |
| tail_mirror_buffer | 225 µA, reference 28.1 µA | 16 / 2 | 18.64 µm (2 × 9.32), 1.3 µm | 3 × 6 active, 5 × 8 with dummies | 38.88 × 63.67 µm | 2476 µm² |

The three arrays take 17,123 µm², 1.4 times the 110 × 110 µm floorplan the plan gives the whole VCO. The latch and buffer tails moved to L = 1.3 µm in the VCO study (VCO note, Latch and buffer tails), which took the latch array from 12,048 to 5922 µm², while the main tails' gate area is held by the mismatch row, so the row stands on the pending list. The fold spreads each output's units unevenly over the columns (in tail_mirror_main OUT4 has 6 of its 10 units in the two edge columns), so a linear gradient cancels for every output but a bowl-shaped one does not cancel equally.

`signoff run signoff/primitives.toml` on commit 89a37dd gave, on the extracted netlists with wire resistance:

| Cell | Corner | Equal VDS (limit 1 %) | Outputs at 0.17 V (limit 5 %) |
|---|---|---|---|
| tail_mirror_main | tt | 0.020 % | 5.77 % |
| tail_mirror_main | ss_cold | 0.021 % | 9.15 % |
| tail_mirror_main | ff_hot | 0.023 % | 3.53 % |
| tail_mirror_latch | tt | 0.039 % | 7.22 % |
| tail_mirror_latch | ss_cold | 0.065 % | 13.60 % |
| tail_mirror_latch | ff_hot | 0.017 % | 1.77 % |
| tail_mirror_buffer | tt | 0.024 % | 7.15 % |
| tail_mirror_buffer | ss_cold | 0.012 % | 13.32 % |
| tail_mirror_buffer | ff_hot | 0.037 % | 1.92 % |

At L = 1.3 µm the latch and buffer mirrors lose more at 0.17 V than at 3.2 µm, because the shorter devices' output conductance is higher. The replica references of the VCO hold each reference drain at its tails' voltage, so this loss does not reach the VCO.

![tail_mirror_main](pictures/tail_mirror_main.png)

## Cascoded mirror

The cascoded mirror is built like the tail mirror from equal units, with a cascode unit stacked on every mirror unit and dummies of both sizes. It comes in sg13_lv_nmos and, for the V-to-I, sg13_lv_pmos. The cascode gates are biased in one of two ways, chosen per case. With `stacked_diode` the reference's cascode is diode-connected on top of the reference. With `lv_branch` a separate diode-connected device, fed from its own input ICASC, sets the cascode gates so that the mirror units sit just above VDSAT. The bias device has the cascode's L, and its IC is chosen so that its channel potential exceeds the cascode's by VDSAT/UT of the mirror unit.

| Port | Description |
|---|---|
| IREF | reference input |
| ICASC | cascode bias input (`lv_branch` only) |
| OUT1, OUT2 | outputs |
| VSS or VDD | rail of the mirror (nmos or pmos) |

| Cell | Model | ID per output | Mirror unit (L, IC) | Cascode unit (L, IC) | Bias | Sized at |
|---|---|---|---|---|---|---|
| cascode_mirror_itot | pmos | 153 µA | 43.85 µm, 3.2 µm, IC 40 | 87.3 µm, 0.5 µm, IC 3 | lv_branch | mos_ss, −40 °C |
| cascode_mirror_ix | nmos | 96.5 µA | 17.52 µm, 10 µm, IC 40 | 14.3 µm, 0.5 µm, IC 3 | lv_branch | mos_ss, −40 °C |
| cascode_mirror_s | nmos | 20 µA (1:2) | 6.47 µm, 2 µm, IC 2 | 3.36 µm, 1 µm, IC 2 | stacked_diode | mos_tt, 27 °C |

cascode_mirror_itot and cascode_mirror_ix are the V-to-I's Itot and Ix mirrors from the VCO's sizing table. Fed directly from such a cascoded output, the VCO's main line keeps little phase margin at the fast cold corners (VCO note, Loops). A stacked-diode bias would need about VGS + VDSAT, near 1.1 V at ss and −40 °C, from a 1.08 V supply, so both take the low-voltage branch. At that corner the Itot mirror's ICASC node sits only 0.12 V above ground, which the circuit that feeds it must allow for.

The bench (`benches/cascode_mirror.sp`) feeds each reference its design current and holds the outputs at two voltages from the rail, the lowest that keeps the cascode saturated plus 0.1 V, and 0.1 V from the far supply. It prints the largest current error against the drawn ratio and the smallest output resistance (from the real part of a 1 Hz AC run) at each voltage, over all cells. `signoff sim signoff/primitives.toml cascode_mirror --schematic` on commit 51ca0e5 gave:

| Corner | Error, low | Error, high | Rout, low | Rout, high |
|---|---|---|---|---|
| tt | 0.125 % | 0.725 % | 1.42 MΩ | 2.27 MΩ |
| ss_cold | 0.415 % | 0.297 % | 1.58 MΩ | 2.17 MΩ |
| ff_hot | 0.174 % | 1.14 % | 1.11 MΩ | 2.31 MΩ |

The smallest output resistance is the Ix mirror's, whose 0.5 µm cascode has a low Early voltage. The largest error is the small stacked-diode mirror's at the high point. `tests/test_cascode_mirror.py` compares the Itot mirror's output resistance with (gm + gmb + gds,c + gds,m)/(gds,c·gds,m) from the operating point (10.4 against 10.5 MΩ) and with n·gm·ro² from the sizing module. The bench reaches 0.35 (Itot), 0.63 (Ix) and 0.73 (S) of the module's figure, because the table's VA is taken at |VDS| = 0.6 V and the mirror units run at 0.3 to 0.45 V (`tests/test_cascode_mirror.py` on commit f088e3a).

The mirror units sit in one common-centroid row with dummies at both ends, and the cascode units in a row above in the same order and at the same pitch, so each cascode unit stands over its mirror unit and each device's centroid coincides in both rows. Each column joins its mirror drain and cascode source on a Metal2 bar between the rows. The two gate lines have a bus each. With `stacked_diode` vias on the IREF columns tie the mirror gates to the reference's middle node and the cascode gates to IREF. With `lv_branch` the bias device sits in a compartment of its own to the right of the array, which keeps the array symmetric. The nmos cells sit in a substrate ring, and cascode_mirror_itot in an n-well ring on VDD with one pSD box over each row, because separate pSD boxes broke pSD.b on a short-L trial.

| Cell | Row | Size | Area |
|---|---|---|---|
| cascode_mirror_itot | DUMMY OUT2 OUT1 IREF IREF OUT1 OUT2 DUMMY | 159.32 × 33.19 µm | 5288 µm² |
| cascode_mirror_ix | as itot | 181.78 × 30.42 µm | 5530 µm² |
| cascode_mirror_s | DUMMY OUT2 OUT1 IREF OUT2 OUT1 OUT1 OUT2 IREF OUT1 OUT2 DUMMY | 46.06 × 23.14 µm | 1066 µm² |

In cascode_mirror_ix the 2.06 µm cascode unit stands in a 21 µm column, because the long mirror unit (L = 10 µm) sets the width. No ptap ring is drawn outside the pmos cell's well, since the cell has no VSS port.

![cascode_mirror_s](pictures/cascode_mirror_s.png)

## MOS pair

The MOS pair is two sg13_lv_nmos or sg13_lv_pmos devices, each built from equal units in a row that reads D1 D2 D2 D1 and repeats, with dummies at both ends. The dummies have every terminal on B, so they are off for either polarity, and B is a port so that a pmos pair can sit in its own well.

| Port | Description |
|---|---|
| D1, D2 | drains |
| G1, G2 | gates |
| S | joined sources |
| B | bulk, dummies |

| Cell | Model | ID per side | L | IC | W per side (units) | Sized at |
|---|---|---|---|---|---|---|
| mos_pair_vtoi | nmos | 10 µA | 2 µm | 10 | 3.18 µm (2) | mos_ss, −40 °C |
| mos_pair_p25 | pmos | 25 µA | 1 µm | 1 | 123.5 µm (4) | mos_tt, 27 °C |
| mos_pair_n40 | nmos | 40 µA | 0.5 µm | 3 | 9.72 µm (2) | mos_tt, 27 °C |

mos_pair_vtoi is the V-to-I's input pair, in strong inversion so that its input range is wide. The bench (`benches/mos_pair.sp`) biases each pair from an ideal tail current, holds both drains at the far rail, sweeps the differential gate voltage over ±200 mV in 1 mV steps and finds where the drain currents are equal. It prints that offset for each cell and the largest magnitude as `offset_mv`. With mismatch off it reads under 3e-5 mV at every corner. With 40 fixed-seed samples at tt, the same bench and a second Monte Carlo in one ngspice run (`python -m ovate_cells.cells.mos_pair.monte_carlo tests/cases/primitives/mos_pair.toml --netlists build/netlist`, seed 12) gave, on commit 51ca0e5:

| Cell | signoff sim --samples 40 | One-run Monte Carlo | Pelgrom, sizing module |
|---|---|---|---|
| mos_pair_vtoi | 1.74 mV | 1.77 mV | 2.22 mV |
| mos_pair_p25 | 0.285 mV | 0.257 mV | 0.316 mV |
| mos_pair_n40 | 2.27 mV | 2.57 mV | 2.55 mV |

A 40-sample sigma has a spread of about 11 % of its own, and the vtoi sample at seed 12 reads about two of those low. A 400-sample run read 1.05 (vtoi), 0.91 (p25) and 1.03 (n40) of the Pelgrom figure. The pmos pair stays low because the kit draws the dL and dW terms for each unit separately, while `pair_sigma_v` treats a side as one device of the whole width. The test holds each pair within √2 of the Pelgrom figure and the three pooled within 2^0.25, which catches a factor of √2 in the module.

Each unit is one PCell, and the row reads DUMMY, then the pattern, then DUMMY. ABBA repeats D1 D2 D2 D1. ABAB alternates over the left half and is mirrored into the right half, so both sides keep one centroid, which needs an even number of units a side and differs from ABBA only from four units a side. The sources run down to an S rail on Metal1. Each side's gates go on Metal2 straps to a Metal3 bus of their own above the ring, and the drains to D1 and D2 tracks below it. Both drain tracks span the same x and every strap runs to the far track, so the two sides carry the same Metal2 and Metal3. The nmos pairs sit in a substrate ring and the pmos pair in an n-well ring on B, with one pSD box over the row.

| Cell | Row | Size | Area |
|---|---|---|---|
| mos_pair_vtoi | DUMMY D1 D2 D2 D1 DUMMY | 23.98 × 11.05 µm | 265 µm² |
| mos_pair_p25 | DUMMY D1 D2 D1 D2 D2 D1 D2 D1 DUMMY (ABAB) | 70.52 × 17.18 µm | 1212 µm² |
| mos_pair_n40 | two dummies, D1 D2 D2 D1, two dummies | 33.42 × 11.08 µm | 370 µm² |

![mos_pair_p25](pictures/mos_pair_p25.png)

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

The HBT pair bench (`benches/hbt_pair.sp`) holds both collectors at the supply, feeds the emitters 150 µA and sweeps the base-to-base voltage until the collector currents split 1:2. For matched emitters that step is UT·ln 2. `signoff sim signoff/primitives.toml hbt_pair --schematic` on commit 51ca0e5 gave:

| Corner | UT·ln 2 | hbt_pair_nx1 | hbt_pair_nx2 |
|---|---|---|---|
| tt | 17.93 mV | 19.87 mV | 19.09 mV |
| ss_cold | 13.93 mV | 16.06 mV | 15.06 mV |
| ff_hot | 21.39 mV | 23.29 mV | 22.68 mV |

The step reads 6 to 16 % above UT·ln 2, from the model's emission coefficient (1.018), the emitter and base resistances and the onset of high injection at 100 µA in one emitter. `tests/test_hbt_pair_bench.py` adds those terms to a hand calculation and agrees with the bench within 0.5 % at tt, and holds every corner within 20 % of UT·ln 2, which a factor of 2 or a swapped sense would leave.

## MIM array

The MIM array is N equal cap_cmim units between TOP (the top plate, PLUS) and BOT. The active units fill a block of two rows, so their centroid is the array's centre, and a ring of dummy units with both plates on BOT closes the block. The bottom plates sit on one Metal5 sheet under the whole array. The top plates reach TOP through a TopMetal1 comb: a pad on every active unit and a spine between the two rows, symmetric about both axes, so every unit meets the spine along one whole edge. The dummies' top plates share one TopMetal1 frame, tied to the Metal5 sheet by TopVia1 between neighbouring dummies. Every dimension comes from the kit's rule table, and a unit under 1.14 µm or outside 1.3 to 5625 µm² (MIM.f, MIM.g) is refused with the case's name.

| Cell | Unit | Active units | Dummies | Size | Area | Stands for |
|---|---|---|---|---|---|---|
| mim_node | 1.5 × 1.5 µm | 4 (2 × 2) | 12 | 12.54 × 12.54 µm | 157 µm² | the MIM on each ring node |
| mim_wide | 5 × 4 µm | 8 (2 × 4) | 16 | 39.60 × 22.12 µm | 876 µm² | a larger array with rectangular units |

The TOP port sits inside the BOT frame, so a parent cell reaches it from TopMetal2 through TopVia2 on the 2.84 µm spine.

The bench (`benches/mim_array.sp`) drives TOP with 1 V AC at 1 MHz on a DC level of the supply and prints C = −Im(I)/(2πf) for each array. The hand figure is area × cap_carea + perimeter × CJSW per unit, both read from the kit's model files by `ovate_cells.sizing.passives`. `signoff sim signoff/primitives.toml mim_array --schematic` and, on the extracted netlists, `signoff run signoff/primitives.toml`, both on commit 1468c47, gave:

| Cell | Corner | Schematic | Hand | Extracted |
|---|---|---|---|---|
| mim_node | tt (cap_typ) | 14.46 fF | 14.46 fF | 17.46 fF |
| mim_node | ss_cold (cap_wcs) | 15.81 fF | 15.81 fF | 18.81 fF |
| mim_node | ff_hot (cap_bcs) | 13.11 fF | 13.11 fF | 16.12 fF |
| mim_wide | tt (cap_typ) | 245.76 fF | 245.76 fF | 257.56 fF |

The first drawing of mim_node used 1.65 µm units (17.39 fF drawn), and its extraction added 2.94 fF between the plates: the TopMetal1 pad must reach past the small MIM's edges (TM1.a), and the thick TopMetal1 couples to the dummy frame beside it. That put the node at 20.3 fF, over the 15 to 19 fF the VCO's chosen point carries, so the unit was cut to 1.5 µm. Our own row mim_node_load holds the extracted node in that range at every corner. The perimeter term is 6 % of the drawn mim_node, so the test's 0.5 % band would catch it missing.

![mim_node](pictures/mim_node.png)

## rppd load

The rppd load is a matched pair of loads from VDD to OUT1 and OUT2, each built from equal straight rppd units (b = 0, the PCell's own ps) in series and parallel, with the bodies on VSS. The units of the two loads are interleaved in one row, ABAB over the left half and mirrored into the right half, so both loads keep one centroid (with two units a load the row reads ABBA). Dummy units with every terminal on VSS close both ends, and a substrate ring surrounds the row. Metal1 stubs as wide as the unit pitch allows take each unit's ends to Metal2 tracks for VDD, the inner series nodes and the outputs, which span the whole cell so both loads see the same wire. A load with an odd unit count, or a unit under 0.5 µm, is refused with the case's name.

| Cell | Unit | Series × parallel | Row | Size | Area | Stands for |
|---|---|---|---|---|---|---|
| rppd_ring | 1 × 1.47 µm | 2 × 1 | DUMMY A B B A DUMMY | 10.90 × 9.82 µm | 107 µm² | the ring load, 0.90 kΩ per side at 340 µA |
| rppd_buffer | 1 × 2.415 µm | 2 × 1 | DUMMY A B B A DUMMY | 10.90 × 10.77 µm | 117 µm² | the buffer load, 1.38 kΩ per side |
| rppd_wide | 2 × 4 µm | 3 × 2 | two dummies, ABABAB BABABA, two dummies | 40.90 × 15.01 µm | 614 µm² | a wider unit in series and parallel |

The bench (`benches/rppd_load.sp`) holds each output 0.30 V below VDD, prints R = ΔV/I for each load and, as `rppd_error_pct`, the largest difference from the hand figure. The hand figure is rsh_rppd × L/(W + 0.012 µm) + 2 × rzspec/W per unit, at res_typ and 27 °C. The width offset is twice the kit's 0.006 µm, because the subcircuit widens W by that much and the r3_cmc model widens it again by its own xw. `signoff sim signoff/primitives.toml rppd_load --schematic` on commit 51ca0e5 and `signoff run signoff/primitives.toml` on commit 1468c47 (extracted, with wire resistance) gave:

| Cell | Hand at res_typ, 27 °C | Schematic, tt | Extracted, tt (OUT1, OUT2) | Schematic, ss_cold | Schematic, ff_hot |
|---|---|---|---|---|---|
| rppd_ring | 895.3 Ω | 895.4 Ω | 903.1, 902.9 Ω | 971.8 Ω | 819.7 Ω |
| rppd_buffer | 1380.9 Ω | 1380.9 Ω | 1388.7, 1388.5 Ω | 1500.8 Ω | 1261.6 Ω |
| rppd_wide | 827.8 Ω | 827.9 Ω | 832.4, 832.4 Ω | 900.5 Ω | 755.2 Ω |

The rppd_ring row is from the same two commands on commit 89a37dd, after the ring load moved to 1 × 1.47 µm units in the VCO study.

Our own row rppd_hand holds the extracted loads within 1 % of the hand figure at tt, where the hand figure is taken. The worst is rppd_ring, at 0.83 % when drawn at 1.555 µm and 0.87 % at 1.47 µm. The first drawing read 1.36 %, because the extraction counts every Via1 cut at 9 Ω and the stubs carried 2 × 2 cuts. Wider stubs and 3 × 3 cuts on the VDD and inner tracks brought it to 0.83 % (the outputs keep 0.7 µm tracks, which hold their wire capacitance to 4.5 and 5.7 fF). Of the 7.8 Ω that remain on the ring's OUT1, 4.5 Ω is Via1, 0.6 Ω metal and 2.7 Ω the PCell's contact heads. The model already leaves rqrc/W of each head to the extraction (postsim = 1), so only about 0.7 Ω per end, 0.29 % of the ring load, is counted twice. The end term is 15 % of the ring load, so the test's 0.5 % band on the schematic would catch it missing, and a swapped series and parallel count moves rppd_wide by a factor of 2.25.

![rppd_wide](pictures/rppd_wide.png)

## Layout check

`python -m ovate_cells.checks.layout CELL.gds CELL.json`, run by `make` on every built GDS, reads only the GDS and the cell's parameter file and prints one line for each check with the figure it measured. It extracts the transistors (Activ under GatPoly, nmos outside pSD and NWell, pmos in both) and their nets through Cont, Metal1, Via1, Metal2, Via2 and Metal3 with KLayout, and names every net from the port labels. A device is named by the labelled net on one side of its channel, and a device whose drain has no label (a cascode's middle node) takes the name reached through the device above it. It then checks:

- centroids: every device of a matched group (the mirror's IREF and outputs, the pair's D1 and D2, the cascoded mirror's units by output and level) has its gate-area centroid within one 5 nm grid step of every other in x and y;
- dummies: the devices with source, gate and drain on one net are dummies, and the outermost `dummies_per_end` units at both ends of every row are dummies, as are that many whole rows at the top and bottom of an array, so an array of `rows` rows is drawn with exactly rows + 2 · dummies_per_end rows;
- dummy count: the dummy gates found equal the ones the generator draws from the parameters (dummies · ng_unit for a tail mirror, 2 · dummies_per_end · (ng_unit + ng_cascode) for a cascoded mirror, 2 · dummies_per_end · ng_unit for a MOS pair);
- unit pitch: the gates are grouped into units by the Activ that holds them, and the steps between neighbouring units of a row agree within one grid step (widest less narrowest), so a unit or dummy moved along its row fails;
- rings: the tie Activ of every ring is one polygon with one hole for each enclosed region (two for the HBT pair's eight), its Metal1 has the same holes, every other Activ lies in a hole, and no stretch of the ring is longer than two contact pitches (0.68 µm) without a contact.

It exits 1 when a check fails and 2 when it cannot run (a missing or garbled GDS or parameter file, no kind, a wrong cell name, a `rows`, `dummies`, `dummies_per_end`, `ng_unit` or `ng_cascode` that is missing or not a whole number, the kit's rules unreadable). Four deliberate test bugs in `tests/faults` (a ring with a 0.5 µm cut, the last active unit of tail_mirror_s moved one pitch, its rightmost dummy left out, and that dummy drawn 1 µm to the left) are applied to a copy of the generators by `tests/test_layout_check.py`, and the check fails on each and passes on the unpatched copy. The test also compares the check's centroid of a 2 × 2 ABBA placement with one computed from the coordinates written in it.

The check misses a cut through an inner bar of a MOS cell's ring that merges two holes while every device stays enclosed, because it fixes the hole count only for the HBT pair and the standalone rings. It also does not compare the number of matched gates with the units and fingers in the parameters.

The passive arrays have checks of their own. In a MIM array each unit is a MIM shape, an active unit is one whose top plate reaches TOP, and the check holds the active units' centroid at the array's centre within one grid step, a dummy in every place of the outer ring, as many dummies as the `dummies` parameter, and the unit pitch along every row and every column (widest less narrowest step at most one grid step). In an rppd load each unit is a resistor body of the parameters' unit size, named by the load its ends reach (an inner series node takes the name of the labelled net it leads to). The check holds both loads' centroids within one grid step, their unit counts equal, a dummy at both ends of the row, as many dummies as the `dummies` parameter, the body pitch along the row (widest less narrowest step at most one grid step), and the bottom and top edges of the bodies along the row within one grid step of each other, with the ring around every body. A body of another size, such as two dummy bodies merged by a moved dummy, is counted as neither a unit nor a dummy. A missing or garbled unit count, unit size or dummy count stops either check with exit 2. The deliberate test bug `rppd_dummy_moved.patch` moves the second dummy from the right of rppd_wide 1 µm toward the end, which merged two dummy bodies and passed every check, DRC and LVS before the count and the pitch were checked, and `rppd_dummy_raised.patch` raises the same dummy 50 nm, which fails only on the level line.

## Own measurements

Two rules of the kit are measured by our own KLayout scripts on every GDS that `make` builds, beside the kit's DRC that signoff runs. They never decide the sign-off. Both read their limits and layer numbers from the kit's DRC rule table and layer definitions, and print the figure they found and where.

- `python -m ovate_cells.checks.lu_b CELL.gds` measures LU.b: every point of N+ Activ in the p-well must lie within 20 µm of a substrate tie (pSD Activ in the p-well, contacted to Metal1). Both are derived as the kit's deck derives them: N+ is Activ without pSD or nSD:block, because the n+ implant is the default and nSD is rarely drawn, and the p-well is the cell less PWell:block, NWell and the 1 nm inner border of DigiSub. It prints the largest distance over every point of the area, at most 0.5 nm under the true figure. The kit's deck fails only an N+ shape with no part within reach, so ours is the stricter of the two, and four planted cases that ours fails pass the kit's deck.
- `python -m ovate_cells.checks.wide_metal CELL.gds` measures the wide-metal spacing rules M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR. It prints the smallest space beside a wide line over a long enough parallel run, per rule. A line exactly as wide as a rule's width is not wide, as in the kit's deck, and TopMetal2 under the inductor marker is left out of the wide lines of TM2.bR but not of their neighbours.

Either measurement stops with exit 2 when the cell holds no shape on any layer it reads, or when a rule value in the kit's table is not a positive number. The MIM arrays are drawn on Metal5 and above only, so make does not ask LU.b of them.

The planted cases are small layouts described in `tests/cases/measure` that the tests draw: an N+ area 20.5 µm from its tie fails and one at 19.5 µm passes, a Metal2 line 0.4 µm wide at 0.23 µm over a 1.1 µm run fails and at 0.24 µm passes, a 10.1 µm Metal3 pair at 0.59 µm fails, and a TopMetal2 pair at 4.9 µm over 51 µm fails. Each printed distance is compared with the one the test computes from the coordinates it wrote. The LU.b cases include worst points that lie at neither a corner nor a box centre (the middle of a bar between two ties, 21.5 µm, and a ring's hole centred off the N+ box), N+ under PWell:block and nSD:block, ties under PWell:block and in NWell, and ties cut by a DigiSub edge, where only the contacted part counts. Four deliberate test bugs (`tests/faults/lu_b_*.patch`: no square split, and each derived layer dropped) each turn at least one verdict, and so does one for the wide-metal script (`wide_metal_ind_neighbours.patch`, marked metal dropped from the neighbours as well).

The kit's deck does not flag a wide line that faces another wide line. Its rules take the space from all metal to the wide part, and the wide shape's own copy in the metal layer shields every wide-against-wide pair. Run alone on our planted cases, the deck (`klayout -b -r ihp-sg13g2.drc` with the metal tables) missed two 0.4 µm Metal2 lines 0.23 µm apart, a 10.1 µm Metal3 pair 0.59 µm apart and a 5.1 µm TopMetal2 pair 4.9 µm apart, and caught each rule for a wide line beside a narrow one. Our script measures both. On the built cells the two agree, and the closest wide-against-wide pairs are 0.3 µm apart on Metal2 (the drain straps of the pairs and mirrors), against 0.24 µm.

On commit 03669b7 (make checks) the largest LU.b distance is 10.16 µm (cascode_mirror_ix), and the smallest wide-metal spaces are 0.22 µm on Metal1 (the rppd stubs, at the limit of 0.22 µm), 0.30 µm on Metal2 and 0.40 µm on Metal3. No cell has a wide line on Metal4, Metal5 or TopMetal2.

## Cells

Every size of every primitive passes the kit's DRC and LVS with sizes through `signoff run signoff/primitives.toml`, and the layout check and both measurements pass on all of them. The areas are the signoff report's CELL.area_um2 on commit 1468c47.

| Cell | Kind | Size | Area |
|---|---|---|---|
| tail_mirror_s | tail_mirror | 50 µA outputs, L 1 µm, IC 1.5, one row | 1173 µm² |
| tail_mirror_t | tail_mirror | 190 µA outputs, L 1.5 µm, IC 2, one row | 4704 µm² |
| tail_mirror_main | tail_mirror | the VCO's main tails, 4 × 128.5 µA, L 3.2 µm, array | 8725 µm² |
| tail_mirror_latch | tail_mirror | the VCO's latch tails, 4 × 177.5 µA, L 1.3 µm, array | 5922 µm² |
| tail_mirror_buffer | tail_mirror | the VCO's buffer tail, 225 µA, L 1.3 µm, array | 2476 µm² |
| cascode_mirror_itot | cascode_mirror | pmos, 2 × 153 µA, lv_branch | 5288 µm² |
| cascode_mirror_ix | cascode_mirror | nmos, 2 × 96.5 µA, lv_branch | 5530 µm² |
| cascode_mirror_s | cascode_mirror | nmos, 1:2 from 10 µA, stacked_diode | 1066 µm² |
| mos_pair_vtoi | mos_pair | nmos, 10 µA a side, ABBA | 265 µm² |
| mos_pair_p25 | mos_pair | pmos, 25 µA a side, ABAB | 1212 µm² |
| mos_pair_n40 | mos_pair | nmos, 40 µA a side, ABBA | 370 µm² |
| hbt_pair_nx1 | hbt_pair | Nx 1 | 88.9 µm² |
| hbt_pair_nx2 | hbt_pair | Nx 2 | 115.2 µm² |
| mim_node | mim_array | 4 × 1.5 × 1.5 µm | 157 µm² |
| mim_wide | mim_array | 8 × 5 × 4 µm | 876 µm² |
| rppd_ring | rppd_load | 2 × 1 × 1.47 µm a load | 107 µm² |
| rppd_buffer | rppd_load | 2 × 1 × 2.415 µm a load | 117 µm² |
| rppd_wide | rppd_load | 3 × 2 × 2 × 4 µm a load | 614 µm² |

guard_ring_ptap (220 µm²) and guard_ring_ntap (133 µm²) are drawn and checked by the layout check and both measurements, and are not in signoff's list (Guard rings).

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC, LVS with device sizes and extraction (with wire resistance on the tail mirrors and the rppd loads) on the eighteen drawn cells, the mirror bench at tt, ss_cold and ff_hot, and the rebuilt check of the committed schematics in `design/primitives` and of the benches in `benches`. The rppd bench holds our own row rppd_hand and the MIM bench our own row mim_node_load. The cascoded mirror, MOS pair and HBT pair benches have no row, so signoff lists them as not run and they are run with `signoff sim` as above. On commit 3a062fb every check passed except the low-VDS mirror row, which stands on the pending list, so `make test` ends SIGNOFF OPEN for the primitives. Antenna and density rules are not run by it.

The limits of what the PCells draw (L from 0.13 to 10 µm, fingers from 0.3 to 10 µm on a 10 nm grid, npn13G2 with Nx from 1 to 10 and the 0.9 × 0.07 µm emitter, rppd W and L from 0.5 µm and cap_cmim W and L from 1.14 µm on the 5 nm grid) are kept in one table in `ovate_cells/kit.py`. The sizing core, the case readers and the layout generators check against it, and the tests run each case reader one step past every limit. A case with an unknown key, a value of the wrong type or no dummies stops `make` with one message naming the case and the file.

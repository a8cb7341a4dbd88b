# VCO

The VCO is a four-stage CML ring of npn13G2 pairs on 1.2 V, tuned by current steering between a main pair and a cross-coupled latch pair in each stage, with a fifth CML pair as the output buffer. This note covers its core at schematic level: the ring, the buffer and the three tail groups, each fed at a port from an ideal reference current. The replica references, the bias, the V-to-I and the enable follow in later steps, so the core is a subcircuit of the VCO and is not signed off on its own.

## The core

`vco_core` is written by `ovate_cells.vco.schematic` (Hdl21) from the primitives' own schematic generators. `ovate_cells.vco.core` takes every part from the primitive case that `design/vco/sizing.csv` names for it and refuses a case that does not draw its row (current, L, IC, section and temperature, reference ratio, width and finger of a tail group, Nx of a pair, unit and count of a load or MIM array). No width is typed in: each MOS row gives ID, L and IC at the point where its IC is chosen, and W follows from the sizing module.

| Port | Description |
|---|---|
| VDD, VSS | supply; VSS is also the substrate |
| IMAIN | reference current of the main tail line, into a diode-connected reference of half a main tail |
| ILATCH | reference current of the latch tail line, into a reference of one eighth of a latch tail |
| IBUF | reference current of the buffer tail line, into a reference of one eighth of the buffer tail |
| OUTP, OUTN | collectors of the output buffer |

Each stage holds a main pair (hbt_pair_nx2), a latch pair (hbt_pair_nx1) cross-coupled on the stage's outputs, a load pair (rppd_ring) and a MIM array on each output (mim_node). A stage's P output follows its P input, and stage 1 takes stage 4's outputs crossed. The buffer (hbt_pair_nx1 on rppd_buffer) takes stage 4's outputs. The three tail groups are tail_mirror_main (four main tails), tail_mirror_latch (four latch tails) and tail_mirror_buffer, each on its own gate line.

| Device | Count | Cell | ID at the sizing point | L | IC | W |
|---|---|---|---|---|---|---|
| main tail | 4 | tail_mirror_main | 128.5 µA | 3.2 µm | 3.30 | 182.8 µm (20 × 9.14) |
| main reference | 1 | tail_mirror_main | 64.25 µA | 3.2 µm | 3.30 | 91.4 µm (10 × 9.14) |
| latch tail | 4 | tail_mirror_latch | 177.5 µA | 1.3 µm | 1.38 | 257.3 µm (32 × 8.04) |
| latch reference | 1 | tail_mirror_latch | 22.19 µA | 1.3 µm | 1.38 | 32.2 µm (4 × 8.04) |
| buffer tail | 1 | tail_mirror_buffer | 225 µA | 1.3 µm | 1.50 | 298.2 µm (32 × 9.32) |
| buffer reference | 1 | tail_mirror_buffer | 28.13 µA | 1.3 µm | 1.50 | 37.3 µm (4 × 9.32) |
| main pair | 4 | hbt_pair_nx2 | | | | Nx = 2 |
| latch pair | 4 | hbt_pair_nx1 | | | | Nx = 1 |
| buffer pair | 1 | hbt_pair_nx1 | | | | Nx = 1 |
| ring load | 4 pairs | rppd_ring | | 2 × 1.47 µm | | 1 µm, 0.90 kΩ a side |
| buffer load | 1 pair | rppd_buffer | | 2 × 2.415 µm | | 1 µm, 1.38 kΩ a side |
| node MIM | 8 | mim_node | | | | 4 units of 1.5 × 1.5 µm, 14.5 fF |

The MOS rows are sized at the mismatch row's point: mos_ss, −40 °C, VCTRL = 0.2 V, where Itot is taken as 306 µA (340 µA at tt times the plan's 1/R factor of 0.9, against 313 µA in the study bench's own scaling) and Ix sits at its cap of 0.58 Itot. The W and L columns are from `make vco-sizing` on commit 89a37dd.

## Study bench

`benches/vco/vco_core.sp` is typed out by `python -m ovate_cells.vco.bench` from the core's parameters. Each reference current is 1 V over a copy of the ring load, scaled to its tt value (340 µA a stage, 250 µA in the buffer), so Itot·RL holds over the resistor corner and temperature as the VCO's own 1/R reference will make it. The main line gets Itot(1 − ix)/2, the latch line Itot·ix/8 and the buffer line 250 µA/8, where the parameter ix is Ix as a fraction of Itot. OUTP and OUTN carry 50 fF each.

The transient starts from an operating point taken with stage 1's P output held 30 mV above its balanced value. The bench counts rising crossings of stage 1's differential output from 10 to 30 ns and prints `f_ghz` from the count over the span between the first and the last crossing. With fewer than four crossings it prints `f_ghz = 0` and `stopped = 1` and nothing else, so a latched ring fails a row instead of voiding the run. Over the same whole cycles it prints the differential swing at OUTP/OUTN and at each stage, the mean current of one tail of each group against its set value (the reference current times the drawn ratio), and the lowest drain voltage of each group.

`signoff sim signoff/vco.toml vco_core --schematic --corner NAME` runs it (44 s at ss_cold). No row of the specification uses it, so `signoff run` leaves it out. The Ix sweeps run outside CI through `python -m ovate_cells.vco.study` (`make vco-trade`, `make vco-corners`, `make vco-stop`), which types the same deck with ix set and puts the corner sections in as signoff does. `tests/test_vco_core.py` holds the bench's frequency to a second measure of the same waveform (the slope of the interpolated crossing times, within 0.3 %) at tt and Ix = 0, and shows that a ring latched at Ix = 0.98 Itot prints 0 GHz.

## Main-tail trade

The main tail's drain capacitance sets the top of the span. Three sizes were taken from the sizing module by drain capacitance at the static tail node (0.17 V, mos_ss, −40 °C), each at the L that holds the table point's tail-and-reference mismatch (0.498 % at the mismatch row's point). `make vco-trade` on commit 89a37dd gave, at Ix = 0:

| Drain target | W / L | IC | Drain (model) | σ, tail and reference | f, ss_cold | f, ss_hot | Main tail at ss_cold (set) | Lowest tail VDS, ss_cold |
|---|---|---|---|---|---|---|---|---|
| 0.12 pF | 189.6 / 3.19 µm | 3.17 | 120.0 fF | 0.498 % | 2.797 GHz | 2.946 GHz | 289.9 µA (313.2) | 146 mV |
| 0.16 pF | 252.8 / 3.03 µm | 2.26 | 159.1 fF | 0.498 % | 2.722 GHz | 2.811 GHz | 289.4 µA (313.2) | 147 mV |
| 0.2 pF | 315.8 / 2.91 µm | 1.74 | 198.2 fF | 0.498 % | 2.593 GHz | 2.686 GHz | 289.5 µA (313.2) | 150 mV |

We take the narrow tail. At equal mismatch the wider tails buy nothing: the lowest drain voltage rises by only 4 mV and the tail current at ss_cold does not move, because the shortfall comes from the diode-connected reference and not from the tail's own VDSAT. The widest tail already misses 2.6 GHz at ss_cold. The drawn tail is the table's point, 182.8 µm at L = 3.2 µm (116 fF), 4 fF under the first candidate.

## Latch and buffer tails

The mismatch row holds one main tail, so the latch and buffer tails are sized for headroom at ss_cold, line capacitance and area. Both move from their first sizing (latch L = 3.2 µm at IC 2.9, 997 µm² a tail; buffer L = 1.6 µm at IC 2.9) to L = 1.3 µm in moderate inversion:

- IC 1.4 to 1.5 lowers VDSAT to 112 to 113 mV at −40 °C, against 132 mV before. At ss_cold the buffer's drain fell to 124 mV over a cycle at the first sizing and sits at 138 to 140 mV now.
- The latch line's gate area falls from 4114 to 1380 µm², and its capacitance from 24.8 to 7.0 pF at −40 °C, which the start-up budget needs.
- Each tail has 32 fingers, so its 1:8 reference is 4 whole fingers of the tail's own width and L. The main tail has 20 fingers for its 10-finger reference at N = 2.
- tail_mirror_latch is redrawn at 5922 µm² (63.8 × 92.9 µm, 6 × 11 units inside a ring of dummies), against 12,048 µm² before, and tail_mirror_buffer is a new primitive of 2476 µm² (38.9 × 63.7 µm, 3 × 6 units).

The shorter tails leak more when off. With every gate at 0 V at mos_ff and 85 °C the off devices leak 28.2 µA in ngspice, against 22.7 µA at the first sizing, 14.7 µA of it in the four latch tails, so the stacked cut-off device stays required.

The latch tail's spread is not held by any row. At the mismatch row's point it reads 1.53 % for the tail, its 1:8 reference and the Ix mirror together, against 0.66 % for the main tail with both references (`make vco-sizing` on commit 89a37dd).

## Stop point and Ix cap

At each corner Ix was swept from 0.40 to 0.96 of Itot in steps of 0.02 (`make vco-stop` on commit 89a37dd). The stop point is the lowest Ix at which the ring latched from the bench's start.

| Corner | Stop point | Last running point below it | f at the cap (0.58 Itot) | Margin to 2.2 GHz | f at Ix = 0 | Margin to 2.6 GHz |
|---|---|---|---|---|---|---|
| tt | 0.80 Itot | 0.78, 1.11 GHz | 1.713 GHz | 22.1 % | 3.637 GHz | 39.9 % |
| ss_cold | 0.82 Itot | 0.80, 0.92 GHz | 1.531 GHz | 30.4 % | 2.797 GHz | 7.6 % |
| ss_hot | 0.76 Itot | 0.74, 0.99 GHz | 1.403 GHz | 36.2 % | 2.958 GHz | 13.8 % |
| ff_cold | 0.80 Itot | 0.78, 1.43 GHz | 2.096 GHz | 4.7 % | 4.276 GHz | 64.5 % |
| ff_hot | 0.74 Itot | 0.72, 1.50 GHz | 1.955 GHz | 11.1 % | 4.238 GHz | 63.0 % |

The frequencies at the cap and at Ix = 0 are from `make vco-corners` (below).

Near the stop the ring is bistable. At ss_hot it latched at 0.76 and ran again from 0.78 to 0.84, and at ff_hot it latched at 0.74 and ran again at 0.76, 0.80 and 0.82, so the lowest stopped point is taken. The lowest stop is 0.74 Itot at ff_hot, and the Ix cap is set at 0.58 Itot, 78 % of it. Every point that ran had at least 664 mVpp on stage 1, so no oscillation that was still dying out in the window was counted as running.

## Corners

`make vco-corners` on commit 89a37dd, Ix = 0 and Ix at the cap (0.58 Itot), 50 fF on OUTP and OUTN:

| Corner | Ix | f | Margin | Swing OUTP/OUTN | Stage swings 1 / 2 / 3 / 4 | Main tail (set) | Latch tail (set) | Buffer tail (set) | Lowest VDS, main / latch / buffer |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.637 GHz | +39.9 % over 2.6 | 613 mVpp | 680 / 683 / 690 / 639 | 338.3 (340.0) µA | 0 | 260.7 (250.0) µA | 313 / 519 / 309 mV |
| tt | 0.58 | 1.713 GHz | −22.1 % under 2.2 | 818 mVpp | 815 / 808 / 813 / 788 | 149.2 (142.8) µA | 217.3 (197.2) µA | 263.5 (250.0) µA | 355 / 320 / 307 mV |
| ss_cold | 0 | 2.797 GHz | +7.6 % | 587 mVpp | 702 / 691 / 700 / 651 | 290.0 (313.2) µA | 0 | 199.1 (230.3) µA | 146 / 364 / 140 mV |
| ss_cold | 0.58 | 1.531 GHz | −30.4 % | 695 mVpp | 704 / 698 / 702 / 679 | 123.6 (131.6) µA | 165.8 (181.7) µA | 201.1 (230.3) µA | 173 / 149 / 138 mV |
| ss_hot | 0 | 2.958 GHz | +13.8 % | 609 mVpp | 658 / 658 / 666 / 615 | 305.2 (313.0) µA | 0 | 228.2 (230.2) µA | 247 / 458 / 237 mV |
| ss_hot | 0.58 | 1.403 GHz | −36.2 % | 789 mVpp | 763 / 756 / 760 / 734 | 133.5 (131.5) µA | 190.0 (181.5) µA | 230.8 (230.2) µA | 287 / 248 / 235 mV |
| ff_cold | 0 | 4.276 GHz | +64.5 % | 628 mVpp | 730 / 733 / 739 / 689 | 378.0 (370.2) µA | 0 | 298.1 (272.2) µA | 378 / 564 / 376 mV |
| ff_cold | 0.58 | 2.096 GHz | −4.7 % | 840 mVpp | 868 / 860 / 866 / 841 | 167.4 (155.5) µA | 248.2 (214.7) µA | 300.7 (272.2) µA | 414 / 386 / 373 mV |
| ff_hot | 0 | 4.238 GHz | +63.0 % | 644 mVpp | 719 / 723 / 731 / 678 | 388.1 (371.3) µA | 0 | 321.3 (273.0) µA | 491 / 653 / 480 mV |
| ff_hot | 0.58 | 1.955 GHz | −11.1 % | 897 mVpp | 890 / 882 / 888 / 862 | 173.6 (156.0) µA | 266.7 (215.4) µA | 324.0 (273.0) µA | 535 / 491 / 476 mV |

The margin is to 2.6 GHz at Ix = 0 and to 2.2 GHz at the cap. Every corner spans 2.2 to 2.6 GHz, the top is tightest at ss_cold (7.6 %) and the bottom at ff_cold (4.7 %). The smallest swing at OUTP/OUTN is 587 mVpp at ss_cold, 47 % over the 400 mVpp limit. At tt the span is 1.713 to 3.637 GHz, a ratio of 2.12, but it sits above the plan's tt target of 1.65 to 3.4 GHz, which the corner margins above replace.

The tail currents show the diode-connected references' error, which the replica references of the next step remove. At ss_cold the main tail runs 7.4 % short and the buffer 13.6 % short, because their drains sit at 140 to 146 mV over a cycle while each reference sits at its own VGS. At ff_hot the latch tail runs 23.8 % high and the buffer 17.7 % high, with their drains near 0.5 V. The ss_cold shortfall costs top-end frequency and buffer swing, and the fast-corner excess costs supply, so neither figure above is final.

## How the point moved

The plan's best known point, as first built (latch and buffer tails at L = 3.2 and 1.6 µm and IC 2.9, ring load 0.94 kΩ, Ix cap 0.63 Itot), ran at 2.624 GHz at ss_cold at Ix = 0, 0.9 % over 2.6 GHz, against 3.06 GHz in the plan's fifth run. Its stop points were 0.76 Itot at ff_hot and 0.80 to 0.86 elsewhere, so its cap could be at most 0.60, where ff_cold ran at 1.97 GHz. These figures are from the same study commands on those values, run before commit 83a20ca. Three changes moved the point:

- The latch and buffer tails at L = 1.3 µm (above) took the ss_cold top to 2.686 GHz, as the latch tails' drain capacitance fell with their width (311.7 to 257.3 µm), and the buffer's swing at ss_cold rose from 593 to 617 mVpp.
- The ring load went from 0.94 to 0.90 kΩ (rppd_ring units 1 × 1.47 µm), which lifts both ends by about 4 %. This balances the margins, because the ff_cold bottom had 11 % and the ss_cold top 3 %. A scratch run of the same bench at 0.85 kΩ, not kept, put the top at 2.98 GHz and the bottom at 2.13 GHz with Ix at 0.60 Itot, too little margin at the bottom. The MIM per node stays at mim_node's 14.5 fF, because the primitives' sign-off holds that array at 15 to 19 fF once extracted, and the MIM is the part trimmed after extraction.
- With both changes the lowest stop point is 0.74 Itot at ff_hot, so the cap came down to 0.58 Itot, and the mismatch row's point moved with it. The main tail carries 128.5 µA there instead of 113 µA, at the same width (IC 3.3 instead of 2.9).

## Open

- The core has no replica references, bias, V-to-I or enable, and its references are ideal, so no row of the specification is held on it yet (signoff/pending).
- The tail arrays still exceed the floorplan: tail_mirror_main (8725 µm²), tail_mirror_latch (5922 µm²) and tail_mirror_buffer (2476 µm²) come to 17,123 µm², 1.4 times the 110 × 110 µm that the plan gives the whole VCO, with the main tails' gate area (2632 µm²) fixed by the mismatch row.
- The top-end margin at ss_cold (7.6 %) is before the replica references, which return about 7 % of main-tail current there, and before extraction, which adds wiring to every node.

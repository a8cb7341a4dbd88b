# VCO

The VCO is a four-stage CML ring of npn13G2 pairs on 1.2 V, tuned by current steering between a main pair and a cross-coupled latch pair in each stage, with a fifth CML pair as the output buffer. This note covers its core at schematic level: the ring, the buffer and the three tail groups, each with a replica reference that sets its gate line from a reference current fed at a port. The bias table, the core reference, the V-to-I, the cut-off devices and the precharge follow in later steps, so the core is a subcircuit of the VCO and is not signed off on its own.

## The core

`vco_core` is written by `ovate_cells.vco.schematic` (Hdl21) from the primitives' own schematic generators. `ovate_cells.vco.core` takes every part from the primitive case that `design/vco/sizing.csv` names for it and refuses a case that does not draw its row (current, L, IC, section and temperature, reference ratio, width and finger of a tail group, Nx of a pair, unit and count of a load or MIM array). No width is typed in: each MOS row gives ID, L and IC at the point where its IC is chosen, and W follows from the sizing module.

| Port | Description |
|---|---|
| VDD, VSS | supply; VSS is also the substrate |
| EN | high enables the replica references; low opens their headers and pulls each replica's base and each gate line to VSS |
| IMAIN | reference current of the main tail line, into the collector of its replica, over a reference of half a main tail |
| ILATCH | reference current of the latch tail line, into its replica's collector, over a reference of one eighth of a latch tail |
| IBUF | reference current of the buffer tail line, into its replica's collector, over a reference of one eighth of the buffer tail |
| IBIAS | bias current of the offset chains and the line amplifiers, into a diode of one quarter of a chain sink |
| OUTP, OUTN | collectors of the output buffer |

Each stage holds a main pair (hbt_pair_nx2), a latch pair (hbt_pair_nx1) cross-coupled on the stage's outputs, a load pair (rppd_ring) and a MIM array on each output (mim_node). A stage's P output follows its P input, and stage 1 takes stage 4's outputs crossed. The buffer (hbt_pair_nx1 on rppd_buffer) takes stage 4's outputs. The three tail groups are the units of tail_mirror_main (four main tails), tail_mirror_latch (four latch tails) and tail_mirror_buffer, each on its own gate line. In the core each group's reference drain is split from its gate line (modules `tail_mirror_main_split` and so on), and each line is a module of its own (`line_main`, `line_latch`, `line_buffer`) that holds the tail group and its replica reference. The primitives themselves keep the diode-connected form until the tail mirror is redrawn in replica form.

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

## Replica references

A diode-connected reference sits at VDS = VGS while its tails sit at their own drain voltage, 0.13 to 0.15 V over a cycle at ss_cold and near 0.5 V at ff_hot, so with diode references the tails ran 6 to 14 % short at ss_cold and up to 24 % over at ff_hot (the diode column of the table below). Each line's reference device now has its drain held at the tails' drain voltage by a replica.

| Part | Device | Size |
|---|---|---|
| replica | npn13G2, Nx = 1, collector IREF, emitter on the reference drain | one a line |
| offset chain | PMOS header, offset rppd, chain rppd, NMOS sink from IBIAS | sink 8 µA (4 × 3.09 / 2 µm), header 3.96 / 0.13 µm |
| offset rppd (main, latch, buffer) | rppd, 0.5 µm wide | 4.45, 12.72 and 13.51 µm: 2.40, 6.60 and 7.00 kΩ |
| chain rppd | rppd, 0.5 µm wide | 71.11, 59.54 and 54.37 µm |
| collector rppd | rppd, 0.5 µm wide, from the collector to the chain's tap | 74.555 µm (38 kΩ) on main, 58.8 µm (30 kΩ) on latch, 15.48 µm (8 kΩ) on the buffer |
| line amplifier | symmetrical OTA: NMOS pair, PMOS loads and mirrors, NMOS output mirror, NMOS tail from IBIAS, PMOS header | pair 12.68 / 1 µm (4 µA, IC 0.5), PMOS 9.18 / 1 µm (IC 3), output mirror 2.2 / 1 µm, tail 12.08 / 2 µm (8 µA), header 3.96 / 0.13 µm |
| power-down | base and line pull-downs, EN inverter | 0.63 / 0.13 µm each |
| bias | NMOS diode at IBIAS, one quarter of a chain sink | 3.09 / 2 µm |

Every MOS above is a row of design/vco/sizing.csv, sized by the sizing module from its current, L and IC at mos_ss and −40 °C. The OTA's tail is sized on its own (2 fingers of 6.04 µm) and so does not share the bias diode's finger; its current sets only the amplifier's gm.

How it works, per line:

- The reference current enters the replica's collector. The replica's emitter is the reference device's drain, and its base sits below VDD by the offset, so the reference device's drain sits one VBE and one offset below VDD, where the tails' drains sit on average over a cycle.
- The offset chain's current (8 µA at tt, from IBIAS, which the core reference will make as 1/R) flows from VDD through the header, the offset rppd and the chain rppd into the sink. The offset is that current times an rppd of the same kind as the ring loads, so it holds over temperature and resistor corner. On the latch and buffer lines the replica carries one eighth of its pair's current density, and the offset also takes up that density's VBE difference.
- The chain's lower tap VC sits 0.35 to 0.41 V below VDD. The OTA compares the collector with VC and drives the gate line: a collector above VC means the reference device carries less than the reference current, and the line rises.
- The collector rppd ties the collector to VC. It makes the collector a node of known resistance, so the line's own gate capacitance is the loop's one dominant pole and no capacitor is added anywhere. The buffer's line carries 2.5 pF against 7 pF on the latch line and 18 pF on the main line, so its collector rppd is 8 kΩ rather than 30 kΩ; at 30 kΩ, in a run of the same bench before commit 9d2d8d2, its phase margin was 9 to 30° and its step took 69 to 156 ns. The main line's is 38 kΩ, because its slowest point is ss_hot at Ix = 0, where the amplifier's and the reference's gm are lowest; at 30 kΩ that point took 73 ns in a scratch run of the same bench, not kept, and at 40 kΩ the main line's margin at the cap at ff_cold fell to 46°.
- EN low drives ENB high, which opens the OTA's header and the chain's header and pulls the replica's base and the gate line to VSS. The offset rppd hangs from its header, and the base is pulled down on its own side, so no path from VDD through the resistor remains.

The main line keeps its reference at N = 2, where the Nx = 1 replica carries the Nx = 2 pair's density. The latch and buffer lines run at 1:8, each reference 4 whole fingers of its tail's finger width and L.

### Loops

`make vco-loops` on commit 50be059 runs `benches/vco/replica_LINE.sp` for each line at every locked corner: the line's module with its tails' drains following the reference drain, the main line at Ix = 0 (the most current) and at the Ix cap (the least), the latch line at the cap. The loop is broken between the amplifier's output and the line, and Tian's method (a voltage and a current injection at the same break) gives the loop gain. The step is a 1 % step of the reference current; the settling time is the last time one tail's current leaves a band of 1 % of the step around its final value.

| Line | Ix | Corner | Offset | VDD − collector | UGF | Phase margin | DC loop gain | 1 % settling | Overshoot |
|---|---|---|---|---|---|---|---|---|---|
| main | 0 | tt | 29.6 mV | 391 mV | 15.6 MHz | 67° | 55 dB | 24 ns | 0.0 % |
| main | 0 | ss_cold | 29.0 mV | 375 mV | 19.2 MHz | 64° | 57 dB | 25 ns | 2.2 % |
| main | 0 | ss_hot | 31.0 mV | 382 mV | 10.1 MHz | 74° | 53 dB | 58 ns | 0.0 % |
| main | 0 | ff_cold | 28.9 mV | 400 mV | 25.0 MHz | 59° | 58 dB | 34 ns | 7.4 % |
| main | 0 | ff_hot | 29.4 mV | 400 mV | 12.2 MHz | 72° | 53 dB | 46 ns | 0.0 % |
| main | 0.58 | tt | 29.4 mV | 395 mV | 16.9 MHz | 57° | 55 dB | 50 ns | 9.7 % |
| main | 0.58 | ss_cold | 28.8 mV | 378 mV | 20.9 MHz | 52° | 57 dB | 45 ns | 15.3 % |
| main | 0.58 | ss_hot | 30.3 mV | 387 mV | 11.7 MHz | 63° | 53 dB | 47 ns | 3.5 % |
| main | 0.58 | ff_cold | 28.9 mV | 403 mV | 25.6 MHz | 48° | 57 dB | 47 ns | 19.8 % |
| main | 0.58 | ff_hot | 29.4 mV | 405 mV | 13.8 MHz | 62° | 52 dB | 41 ns | 4.6 % |
| latch | 0.58 | tt | 72.1 mV | 382 mV | 18.0 MHz | 64° | 49 dB | 31 ns | 3.9 % |
| latch | 0.58 | ss_cold | 69.5 mV | 365 mV | 22.7 MHz | 59° | 52 dB | 36 ns | 9.1 % |
| latch | 0.58 | ss_hot | 71.9 mV | 375 mV | 12.1 MHz | 70° | 47 dB | 30 ns | 0.0 % |
| latch | 0.58 | ff_cold | 72.6 mV | 390 mV | 28.1 MHz | 55° | 52 dB | 32 ns | 12.4 % |
| latch | 0.58 | ff_hot | 73.5 mV | 394 mV | 14.4 MHz | 69° | 44 dB | 24 ns | 0.5 % |
| buffer | 0 | tt | 78.4 mV | 370 mV | 18.4 MHz | 71° | 40 dB | 20 ns | 0.0 % |
| buffer | 0 | ss_cold | 75.2 mV | 351 mV | 23.3 MHz | 67° | 43 dB | 20 ns | 1.7 % |
| buffer | 0 | ss_hot | 78.6 mV | 365 mV | 12.3 MHz | 75° | 38 dB | 41 ns | 0.0 % |
| buffer | 0 | ff_cold | 78.6 mV | 375 mV | 29.1 MHz | 64° | 43 dB | 19 ns | 4.0 % |
| buffer | 0 | ff_hot | 80.6 mV | 385 mV | 14.8 MHz | 74° | 35 dB | 32 ns | 0.0 % |

These margins hold with the bench's PMOS feed mirror, whose output resistance lies across the collector rppd. A feed of higher output resistance lowers them: from cascode_mirror_itot the main line keeps little margin at the fast cold corners, and from an ideal current source it has none left there. The main line's feed must therefore keep an output resistance like this mirror's.

Every line settles to 1 % in 19 to 58 ns, inside the start-up budget's line share of 60 ns, with 48 to 75° of phase margin. The choice of ratio, amplifier current and compensation: N = 2 on the main line and 1:8 on the others, one 16 µA amplifier a line (8 µA tail and two 4 µA output branches), and the collector rppd as the loop's gain element. Neither a follower inside the loop nor a bias boost during the precharge is needed for the line's own settling. The slowest point is the main line at ss_hot with Ix = 0 (58 ns, 10.1 MHz), and the least margin is the main line at the cap at ff_cold (48°, 19.8 % overshoot); a larger collector rppd would trade one against the other. These are small-signal figures; the precharge of the enable step must bring each line and each collector within the loop's reach, and its slewing is not covered here.

The offsets are flat over temperature, within 2.2 mV on the main line, 4.0 mV on the latch line and 5.4 mV on the buffer line over the five corners, as the design review's S21 asks. Each includes the header's drop and the replica's base current through the offset rppd.

The step's overshoot against the phase margin is a second reading of the same loops. A two-pole loop with 48, 52, 55, 57, 59, 64 and 70° of margin overshoots by 20.2, 16.1, 13.3, 11.4, 9.6, 5.5 and 1.4 % in its closed-loop step (the second-order relations from margin to damping to overshoot); the lines read 19.8, 15.3, 12.4, 9.7, 9.1 and 7.4, 3.9 and 2.2, and 0 % at those margins (main at the cap ff_cold, main at the cap ss_cold, latch ff_cold, main at the cap tt, latch ss_cold and main ff_cold, latch tt and main ss_cold, latch ss_hot). The measured overshoot sits at or under the two-pole figure, as it does for a loop whose second pole lies further out than a two-pole model's. `tests/test_vco_replica.py` holds the loop-gain measure itself to a two-pole loop with a known gain (tests/cases/measure/two_pole_loop.sp): unity-gain frequency within 1 %, phase margin within 1°, DC gain within 0.1 dB, and the same loop with its feedback turned round reads 180° off.

### Offsets

`make vco-offsets` on commit 50be059 ran the core bench at every corner, Ix at 0 and at the cap, with three offset rppds on each line (each set run together, since each line's offset moves only its own tails). It gives each tail's mean current against its set value in percent:

| Offset rppd main / latch / buffer | Corner | Main, Ix = 0 | Main, cap | Latch, cap | Buffer, Ix = 0 | Buffer, cap |
|---|---|---|---|---|---|---|
| 1.80 / 5.80 / 6.30 kΩ | tt | −0.50 % | +0.14 % | −0.52 % | −0.87 % | +0.16 % |
| 1.80 / 5.80 / 6.30 kΩ | ss_cold | −0.77 % | +0.14 % | −0.13 % | −0.72 % | +0.25 % |
| 1.80 / 5.80 / 6.30 kΩ | ss_hot | −0.43 % | +0.27 % | −1.18 % | −1.49 % | −0.37 % |
| 1.80 / 5.80 / 6.30 kΩ | ff_cold | −0.48 % | +0.12 % | +0.32 % | +0.04 % | +0.87 % |
| 1.80 / 5.80 / 6.30 kΩ | ff_hot | −0.37 % | +0.12 % | −0.52 % | −0.22 % | +0.55 % |
| 2.40 / 6.60 / 7.00 kΩ | tt | −0.33 % | +0.35 % | −0.04 % | −0.45 % | +0.58 % |
| 2.40 / 6.60 / 7.00 kΩ | ss_cold | −0.49 % | +0.45 % | +0.52 % | −0.15 % | +0.83 % |
| 2.40 / 6.60 / 7.00 kΩ | ss_hot | −0.25 % | +0.49 % | −0.70 % | −1.07 % | +0.05 % |
| 2.40 / 6.60 / 7.00 kΩ | ff_cold | −0.31 % | +0.35 % | +0.82 % | +0.48 % | +1.31 % |
| 2.40 / 6.60 / 7.00 kΩ | ff_hot | −0.25 % | +0.27 % | −0.17 % | +0.09 % | +0.86 % |
| 3.00 / 7.40 / 7.70 kΩ | tt | −0.17 % | +0.57 % | +0.44 % | −0.03 % | +1.00 % |
| 3.00 / 7.40 / 7.70 kΩ | ss_cold | −0.20 % | +0.76 % | +1.18 % | +0.42 % | +1.40 % |
| 3.00 / 7.40 / 7.70 kΩ | ss_hot | −0.07 % | +0.70 % | −0.21 % | −0.66 % | +0.47 % |
| 3.00 / 7.40 / 7.70 kΩ | ff_cold | −0.13 % | +0.58 % | +1.33 % | +0.92 % | +1.75 % |
| 3.00 / 7.40 / 7.70 kΩ | ff_hot | −0.13 % | +0.43 % | +0.19 % | +0.40 % | +1.17 % |

Every figure of the middle row is within ±1.4 %: main −0.49 to +0.49 %, latch −0.70 to +0.82 %, buffer −1.07 to +1.31 %. One fixed offset rppd per line is drawn, the middle row: 2.40 kΩ on the main line, 6.60 kΩ on the latch line and 7.00 kΩ on the buffer line. An earlier run of the same study (before commit 9d2d8d2, with 1.10 to 2.20 kΩ, 4.1 to 5.7 kΩ and 6.4 to 7.8 kΩ) put the middle of each line's spread there, and the run on commit 9d2d8d2, before the feed mirrors and the main collector rppd changed, read within 0.09 % of the figures above.

### Tail currents

`make vco-corners` on commit 50be059, against the diode-connected references of the previous step (`make vco-corners` on commit 89a37dd). Each figure is one tail's mean current over whole cycles against its set value.

| Corner | Ix | Main tail (set), replica | Diode | Latch tail (set), replica | Diode | Buffer tail (set), replica | Diode |
|---|---|---|---|---|---|---|---|
| tt | 0 | 328.8 (330.0) µA, −0.33 % | −0.5 % | 3.5 µA (set 0) | — | 240.4 (241.5) µA, −0.45 % | +4.3 % |
| tt | 0.58 | 140.8 (140.3) µA, +0.35 % | +4.5 % | 191.0 (191.1) µA, −0.04 % | +10.2 % | 242.9 (241.5) µA, +0.58 % | +5.4 % |
| ss_cold | 0 | 298.6 (300.1) µA, −0.49 % | −7.4 % | 1.9 µA (set 0) | — | 219.0 (219.4) µA, −0.15 % | −13.6 % |
| ss_cold | 0.58 | 127.6 (127.0) µA, +0.45 % | −6.1 % | 174.5 (173.6) µA, +0.52 % | −8.8 % | 221.2 (219.4) µA, +0.83 % | −12.7 % |
| ss_hot | 0 | 302.4 (303.1) µA, −0.25 % | −2.5 % | 4.7 µA (set 0) | — | 219.7 (222.1) µA, −1.07 % | −0.9 % |
| ss_hot | 0.58 | 129.6 (129.0) µA, +0.49 % | +1.5 % | 174.4 (175.6) µA, −0.70 % | +4.7 % | 222.2 (222.1) µA, +0.05 % | +0.3 % |
| ff_cold | 0 | 359.4 (360.5) µA, −0.31 % | +2.1 % | 2.5 µA (set 0) | — | 264.8 (263.6) µA, +0.48 % | +9.5 % |
| ff_cold | 0.58 | 153.7 (153.2) µA, +0.35 % | +7.7 % | 210.3 (208.6) µA, +0.82 % | +15.6 % | 267.0 (263.6) µA, +1.31 % | +10.5 % |
| ff_hot | 0 | 363.1 (364.0) µA, −0.25 % | +4.5 % | 13.2 µA (set 0) | — | 267.1 (266.9) µA, +0.09 % | +17.7 % |
| ff_hot | 0.58 | 155.7 (155.3) µA, +0.27 % | +11.3 % | 210.6 (211.0) µA, −0.17 % | +23.8 % | 269.2 (266.9) µA, +0.86 % | +18.7 % |

Every tail is within 2 % of its set value at every corner, at Ix = 0 and at the cap: main −0.49 to +0.49 %, latch −0.70 to +0.82 %, buffer −1.07 to +1.31 %. With Ix = 0 the latch line's reference current is zero, and the latch tails still carry 1.9 to 13.2 µA each (ff_hot the most): the amplifier's output cannot pull the line below about 50 mV, and at ff_hot a latch tail at that gate voltage conducts 13 µA. That costs supply at the fast corners and is left for the bias table of the next step.

### Supply by branch

`make vco-corners` on commit 50be059 prints the mean current of each branch over whole cycles, in µA. The ring is four times one main and one latch tail; each replica branch is the current into its collector port; each amplifier and each offset chain is the current through its header; IBIAS is the bias input; the rest is the total less all of these (the replicas' base currents and leakage). The total is VDD's current and the four reference currents. The bench scales every reference as 1/R of an rppd, which gives 1.089 at ff_cold on the ring; the temperature part of the core reference's 1/R factor of 1.117 is not in it.

| Corner | Ix | Ring (8 tails) | Buffer tail | Replica main / latch / buffer | Amplifier main / latch / buffer | Offset chain main / latch / buffer | IBIAS | Rest | Total |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1329.3 | 240.4 | 165.0 / 0.0 / 30.2 | 21.5 / 21.5 / 21.7 | 10.2 / 10.4 / 10.4 | 2.0 | 2.3 | 1.865 mA |
| tt | 0.58 | 1327.0 | 242.9 | 70.1 / 23.9 / 30.2 | 21.5 / 21.6 / 21.7 | 10.1 / 10.2 / 10.5 | 2.0 | 0.3 | 1.792 mA |
| ff_cold | 0 | 1447.3 | 264.8 | 180.2 / 0.0 / 32.9 | 25.2 / 25.3 / 25.4 | 11.6 / 11.8 / 11.9 | 2.2 | 2.5 | 2.041 mA |
| ff_cold | 0.58 | 1456.3 | 267.0 | 76.6 / 26.1 / 32.9 | 25.2 / 25.3 / 25.4 | 11.6 / 11.6 / 11.9 | 2.2 | 0.3 | 1.972 mA |

Each amplifier draws 21.5 µA at tt against the 16 µA it is drawn for, and each offset chain 10.2 µA against 8 µA. The bias diode sits at 0.29 V at tt, while the chain sinks' drains sit at 0.81 V and the amplifiers' tails at 0.51 V, and the drain-induced barrier lowering of these L = 2 µm devices in moderate inversion gives 9.98 µA for the 8 µA sink and 10.6 µA for the 8 µA tail (operating point of the main line's bench at tt). The offsets above were set with these currents. Together the replica lines' amplifiers and chains draw 95.7 µA at tt and 111.2 µA at ff_cold, and the VCO core 1.865 mA at tt and 2.041 mA at ff_cold with Ix = 0.

### Power-down

With ENB high and no reference current, each line's module draws 0.000 to 0.001 µA from VDD at the cold corners and ss_hot, and 0.026 µA at ff_hot (`make vco-loops` on commit 50be059), 0.078 µA for the three lines at ff_hot. The tails' own leakage and the cut-off device belong to the enable step.

## Study bench

`benches/vco/vco_core.sp` is typed out by `python -m ovate_cells.vco.bench` from the core's parameters. Each reference current is 1 V over a copy of the ring load, scaled to its tt value (340 µA a stage, 250 µA in the buffer, 2 µA of bias), so Itot·RL holds over the resistor corner and temperature as the VCO's own 1/R reference will make it. The main line gets Itot(1 − ix)/2, the latch line Itot·ix/8 and the buffer line 250 µA/8, where the parameter ix is Ix as a fraction of Itot. Each of the three enters its replica's collector from a PMOS mirror of the bench (L = 0.5 µm, IC 10 at tt) on a supply of its own, which stands for the strong-inversion mirror output that the core reference will drive. An ideal current source there let the operating point settle with the collector above VDD, and a mirror at IC 3 (137 µm wide for the main line) loaded the main collector enough that the main line at the Ix cap had only 47 to 59° of margin and settled in 57 to 71 ns (`make vco-loops` on commit 25e44fd). IBIAS comes from the same scaling. OUTP and OUTN carry 50 fF each.

The operating point is the balanced ring. ngspice starts it with each gate line at 0.45 V (`.nodeset`) and goes straight to gmin stepping (`.options noopiter`); from zero the first Newton iteration ran into the models' NaN at ff_hot, and a start on the collectors as well failed at tt with Ix = 0. A 50 µA pulse of 100 ps into stage 1's P output starts the ring. The bench counts rising crossings of stage 1's differential output from 60 to 80 ns and prints `f_ghz` from the count over the span between the first and the last crossing. The window starts late because the ring's start moves the tails' drains, which kick the gate lines through the tails' gate-drain capacitance; in a 10 to 30 ns window the main line had not settled back, and the main tail read 3.7 % high at ss_cold. With fewer than four crossings the bench prints `f_ghz = 0` and `stopped = 1` and nothing else, so a latched ring fails a row instead of voiding the run. Over the same whole cycles it prints the differential swing at OUTP/OUTN and at each stage, the mean current of one tail of each group against its set value (the mean current into the line's collector port times the drawn ratio), the lowest drain voltage of each group, and the supply by branch (below).

`signoff sim signoff/vco.toml vco_core --schematic --corner NAME` runs it. No row of the specification uses it, so `signoff run` leaves it out. The studies run outside CI through `python -m ovate_cells.vco.study` (`make vco-trade`, `make vco-corners`, `make vco-stop`, `make vco-offsets`, `make vco-loops`), which types the same decks with ix set and puts the corner sections in as signoff does. `tests/test_vco_core.py` holds the bench's frequency to a second measure of the same waveform (the slope of the interpolated crossing times, within 0.3 %) at tt and Ix = 0, holds the mean main-tail current to the same waveform (0.5 %) and to a DC operating point of the tail group at the run's mean gate and drain voltages (1 %), and shows that a ring latched at Ix = 0.98 Itot prints 0 GHz.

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

At each corner Ix was swept from 0.40 to 0.96 of Itot in steps of 0.02 (`make vco-stop` on commit 89a37dd, with the diode-connected references of that commit; the sweep was not run again with the replica references). The stop point is the lowest Ix at which the ring latched from the bench's start.

| Corner | Stop point | Last running point below it | f at the cap (0.58 Itot) | Margin to 2.2 GHz | f at Ix = 0 | Margin to 2.6 GHz |
|---|---|---|---|---|---|---|
| tt | 0.80 Itot | 0.78, 1.11 GHz | 1.713 GHz | 22.1 % | 3.637 GHz | 39.9 % |
| ss_cold | 0.82 Itot | 0.80, 0.92 GHz | 1.531 GHz | 30.4 % | 2.797 GHz | 7.6 % |
| ss_hot | 0.76 Itot | 0.74, 0.99 GHz | 1.403 GHz | 36.2 % | 2.958 GHz | 13.8 % |
| ff_cold | 0.80 Itot | 0.78, 1.43 GHz | 2.096 GHz | 4.7 % | 4.276 GHz | 64.5 % |
| ff_hot | 0.74 Itot | 0.72, 1.50 GHz | 1.955 GHz | 11.1 % | 4.238 GHz | 63.0 % |

The frequencies at the cap and at Ix = 0 in this table are from `make vco-corners` on the same commit; the Corners section below has them with the replica references.

Near the stop the ring is bistable. At ss_hot it latched at 0.76 and ran again from 0.78 to 0.84, and at ff_hot it latched at 0.74 and ran again at 0.76, 0.80 and 0.82, so the lowest stopped point is taken. The lowest stop is 0.74 Itot at ff_hot, and the Ix cap is set at 0.58 Itot, 78 % of it. Every point that ran had at least 664 mVpp on stage 1, so no oscillation that was still dying out in the window was counted as running.

## Corners

`make vco-corners` on commit 50be059, with the replica references, Ix = 0 and Ix at the cap (0.58 Itot), 50 fF on OUTP and OUTN. The tail currents are in the Replica references section.

| Corner | Ix | f | Margin | Swing OUTP/OUTN | Stage swings 1 / 2 / 3 / 4 | Lowest VDS, main / latch / buffer |
|---|---|---|---|---|---|---|
| tt | 0 | 3.587 GHz | +38.0 % over 2.6 | 571 mVpp | 662 / 665 / 671 / 623 | 316 / 464 / 315 mV |
| tt | 0.58 | 1.741 GHz | −20.9 % under 2.2 | 743 mVpp | 728 / 722 / 726 / 702 | 362 / 333 / 317 mV |
| ss_cold | 0 | 2.724 GHz | +4.8 % over 2.6 | 641 mVpp | 712 / 699 / 708 / 657 | 146 / 275 / 136 mV |
| ss_cold | 0.58 | 1.525 GHz | −30.7 % under 2.2 | 754 mVpp | 720 / 714 / 719 / 694 | 171 / 147 / 133 mV |
| ss_hot | 0 | 2.904 GHz | +11.7 % over 2.6 | 593 mVpp | 655 / 654 / 662 / 612 | 247 / 396 / 240 mV |
| ss_hot | 0.58 | 1.424 GHz | −35.3 % under 2.2 | 749 mVpp | 709 / 703 / 707 / 681 | 292 / 258 / 241 mV |
| ff_cold | 0 | 4.243 GHz | +63.2 % over 2.6 | 562 mVpp | 691 / 694 / 700 / 653 | 383 / 520 / 385 mV |
| ff_cold | 0.58 | 2.138 GHz | −2.8 % under 2.2 | 734 mVpp | 749 / 743 / 748 / 724 | 424 / 400 / 386 mV |
| ff_hot | 0 | 4.112 GHz | +58.2 % over 2.6 | 551 mVpp | 684 / 685 / 693 / 646 | 497 / 622 / 494 mV |
| ff_hot | 0.58 | 2.015 GHz | −8.4 % under 2.2 | 731 mVpp | 735 / 729 / 733 / 709 | 549 / 515 / 498 mV |

The margin is to 2.6 GHz at Ix = 0 and to 2.2 GHz at the cap. Every corner spans 2.2 to 2.6 GHz, the top is tightest at ss_cold (4.8 %) and the bottom at ff_cold (2.8 %). These are figures on the primitives' schematics. With the primitives' extracted netlists in the core, the top end fails 2.6 GHz at ss_cold and ss_hot. The smallest swing at OUTP/OUTN is 551 mVpp at ff_hot, 38 % over the 400 mVpp limit. At tt the span is 1.741 to 3.587 GHz, a ratio of 2.06, above the plan's tt target of 1.65 to 3.4 GHz, which the corner margins replace.

Both margins shrank against the diode-referenced core (`make vco-corners` on commit 89a37dd: 2.797 GHz at ss_cold, Ix = 0, and 2.096 GHz at ff_cold at the cap, 7.6 and 4.7 %). At the top the buffer now carries its set current at ss_cold (219.0 against 199.1 µA), and its larger input capacitance loads stage 4; the main tail there carries 298.6 against 290.0 µA, and the swing at OUTP/OUTN grew from 587 to 641 mVpp. At the bottom the latch tails at ff_cold carry their set current (210.3 against 248.2 µA), so the latch steers less. The bench's feed mirrors give 2.9 % less than their nominal current at tt (330.0 µA for the main tails' 340 µA), which the set values carry. The bias table of the next step moves the point again and reruns the stop point, the cap and the span.

## How the point moved

The plan's best known point, as first built (latch and buffer tails at L = 3.2 and 1.6 µm and IC 2.9, ring load 0.94 kΩ, Ix cap 0.63 Itot), ran at 2.624 GHz at ss_cold at Ix = 0, 0.9 % over 2.6 GHz, against 3.06 GHz in the plan's fifth run. Its stop points were 0.76 Itot at ff_hot and 0.80 to 0.86 elsewhere, so its cap could be at most 0.60, where ff_cold ran at 1.97 GHz. These figures are from the same study commands on those values, run before commit 83a20ca. Three changes moved the point:

- The latch and buffer tails at L = 1.3 µm (above) took the ss_cold top to 2.686 GHz, as the latch tails' drain capacitance fell with their width (311.7 to 257.3 µm), and the buffer's swing at ss_cold rose from 593 to 617 mVpp.
- The ring load went from 0.94 to 0.90 kΩ (rppd_ring units 1 × 1.47 µm), which lifts both ends by about 4 %. This balances the margins, because the ff_cold bottom had 11 % and the ss_cold top 3 %. A scratch run of the same bench at 0.85 kΩ, not kept, put the top at 2.98 GHz and the bottom at 2.13 GHz with Ix at 0.60 Itot, too little margin at the bottom. The MIM per node stays at mim_node's 14.5 fF, because the primitives' sign-off holds that array at 15 to 19 fF once extracted, and the MIM is the part trimmed after extraction.
- With both changes the lowest stop point is 0.74 Itot at ff_hot, so the cap came down to 0.58 Itot, and the mismatch row's point moved with it. The main tail carries 128.5 µA there instead of 113 µA, at the same width (IC 3.3 instead of 2.9).

## Open

- The reference currents and IBIAS come from the study bench; the core reference, the V-to-I, the cut-off devices and the precharge are not built, so no row of the specification is held on the core yet (signoff/pending).
- The span's margins at the replica-referenced point are 4.8 % at the top (ss_cold) and 2.8 % at the bottom (ff_cold), on the primitives' schematics; with their extracted netlists in the core the top end already fails 2.6 GHz at ss_cold and ss_hot. The stop point and the Ix cap were not run again with the replica references.
- At Ix = 0 the latch line cannot turn its tails off: the amplifier's output stops near 50 mV, and the four latch tails carry 1.9 to 13.2 µA each (ff_hot the most), which the supply at the fast corners pays.
- The amplifiers and offset chains carry 27 to 34 % more than drawn, from the bias diode's low drain voltage; the bias table of the next step takes their measured currents.
- The loop figures are small-signal; the line's slewing from a discharged start belongs to the precharge.
- The tail arrays still exceed the floorplan: tail_mirror_main (8725 µm²), tail_mirror_latch (5922 µm²) and tail_mirror_buffer (2476 µm²) come to 17,123 µm², 1.4 times the 110 × 110 µm that the plan gives the whole VCO, with the main tails' gate area (2632 µm²) fixed by the mismatch row, and the replica lines' devices and rppds come on top.

Design review
=============

Before any design work the VCO plan was taken apart against the product brief and the locked limits alone. Concrete cases were worked through it with figures read from the kit's model files, and only faults with a failing case were kept. No limit was eased. The plan now takes the fix of every finding below. S1 and S2 were the last to go in. The start-up row as the longest settling over the cold start and every restart now stands in ovate-cells architecture, section Views, benches and sign-off, and the mismatch row's point at VCTRL = 0.2 V with the subtraction in its section Budgets.

Most of the tests that cover these findings belong to the VCO schematic and its benches, which are not built yet. Each such finding says so in its last column, and the whole set stands on the pending list as ``ovate:review:tests`` until every test exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RC product moves by 0.80 at ff_cold and 1.22 at ss_hot, so a tuning ratio of 1.84 at tt has no margin. A 1.7 to 3.3 GHz target gave 2.43 GHz at ff_cold for VCTRL = 0.2 V.
     - high
     - Target 1.65 to 3.4 GHz at tt (ratio 2.05), the Ix cap 20 % under the lowest stop point, both shown on the schematic at every corner before layout. A feed-forward pair is the fallback for the top end.
     - Schematic tuning bench and an Ix sweep to the stop point at each corner. Not built yet.
   * - R2
     - The latch-win point was never measured, and a stopped ring made the frequency measure void the run instead of failing the row.
     - medium
     - Stop point measured per corner. Benches start from EN, count crossings in a fixed window and print 0 GHz with a count of stopped points.
     - ``tune.stopped_points`` (locked row span_running) at every corner, and start-up at VCTRL = 0 V, ff_cold. Not built yet.
   * - R3
     - With IREF = VBE/RREF the supply current at ff_cold reaches 2.45 mA against 2.5 mA.
     - medium
     - Temperature-compensated reference (VBE + k·ΔVBE)/RREF, and 1.8 mA at tt.
     - Supply bench at ff_cold and ff_hot, VCTRL 0.2 and 1.0 V. Not built yet.
   * - R4
     - Only stage 4 carries the 50 fF load, so its swing settles near 375 mVpp at ff_hot.
     - high
     - Stage 4 has 50 fF less MIM so every node sees the same load, a temperature-flat reference, and 470 mVpp at tt.
     - Tuning bench at ff_hot and ss_hot with 50 fF on OUTP and OUTN, printing the swing of all four stages. Not built yet.
   * - R5
     - A PMOS V-to-I pair against a mid-rail reference needs about 1.29 V at its common source at ss_cold, so Itot collapses for VCTRL at 0.6 V and above.
     - high
     - The V-to-I carries only Ix and saturates at 0 or at its cap. Im = Itot − Ix is derived at the mirror reference.
     - VCTRL sweep at ss_cold, ss_hot and tt printing Im + Ix, which must stay within 2 %. Not built yet.
   * - R6
     - A latch gate line of about 31 pF fed from a 15 µA reference has τ = 115 ns at ss_hot, so start-up takes about 275 ns.
     - high
     - Gate lines driven by β-helper followers, a precharge that ends when line and replica agree, and the start-up budget taken at ss_hot and ss_cold at both ends of VCTRL.
     - Start-up bench at ss_hot, ss_cold and ff_hot, VCTRL 0.2 and 1.0 V. Not built yet.
   * - R7
     - An EN-low shorter than the precharge pulse never resets the delay node, so no pulse fires and the emptied line takes over 300 ns.
     - medium
     - The timing element is reset while EN is low.
     - Enable-cycle bench with EN-low times of 10, 30 and 100 ns. Not built yet.
   * - R8
     - The tail pair alone gives 0.98 % at N = 8 and 550 µm², and 1.26 % at −40 °C. RREF, a 1:1 PMOS mirror and the 11 % spread of a 40-sample σ come on top.
     - high
     - A 0.8 % root-sum-square budget at −40 °C over every contributor, with the upstream mirrors in strong inversion.
     - Tail Monte Carlo at every corner, and once with each group's mismatch switched off. The sizing core that sets the tail widths exists. The mismatch module and the Monte Carlo are not built yet.
   * - R9
     - Off tails with VGS = 0 and a ΣW/L of 1000 to 2000 leak 2 to 4 µA at ff_hot. The V-to-I's PMOS source is a second path.
     - high
     - A stacked cut-off device sized for 10 mV of drop and counted in the headroom, and PMOS gate lines pulled to VDD when off.
     - Power-down bench at ff_hot with VCTRL at 0 V and at VDD. Not built yet. ``make vco-sizing`` prints the off current of every tail device from the table and from ngspice: 22.7 µA at ff_hot without the cut-off device, more than the estimate here, so the cut-off device stays in the plan.
   * - R10
     - At a crossing at ss_cold both bases sit 167 mV under VDD, so the tail node falls to about 0.02 V against a VDSAT of 0.10 V and the mean tail current drops to about 91 %.
     - medium
     - Headroom budgeted at the crossing, Nx = 2 emitters in the main pair, and the cut-off device's drop taken from the same margin.
     - ss_cold tuning bench printing the lowest tail VDS and the mean tail current over a cycle. Not built yet. The Nx = 2 pair exists as the primitive hbt_pair_nx2.
   * - R11
     - With the precharge switch cut twentyfold, start-up at VCTRL = 1.0 V still meets 200 ns. With a stage's outputs shorted, the ring stops and the crossing measure voids the run.
     - medium
     - The start-up bench runs at VCTRL = 0.2 V as well, and benches print failing values instead of voiding.
     - The three ``[[fault]]`` entries on the first VCO layout. Not built yet.
   * - R12
     - The VCO sign-off is about 120 simulations, about 85 minutes on 2 cores.
     - high
     - CI budgeted at 94 core-minutes, with short benches of five tuning points, five enable cycles and two start-up points.
     - ``make ci-time`` with two cores. Not built yet. The CI wall time of each landing is recorded in its closing note until then.

Second review
-------------

A second reading of the plan and the specification found two more cases. Nothing was simulated for them, because the blocks they concern are not built yet. Both held for the plan as it was written then, and the plan has since taken both fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The only timing row is ``startup.t_settle_ns``, taken from a cold start. A restart after EN is low for 10 or 30 ns begins from partly discharged lines and precharge logic, so a 400 ns restart would pass sign-off.
     - high
     - The start-up bench prints ``t_settle_ns`` for the cold start and for every restart of the enable-cycle sequence (EN-low of 10, 30 and 100 ns and a long one), at each corner. Each printed value is held to the row, so the row is the longest of them.
     - Start-up bench with restarts. Not built yet, on the pending list as ``ovate:review:restart_settling``.
   * - S2
     - The mismatch row names neither the tail nor VCTRL. Im = Itot − Ix, so errors in Itot and Ix grow relative to Im as Ix rises. With 0.6 % from the tail pair and 0.5 % in each reference, the main tail reads 0.78 % at VCTRL = 1.0 V and 1.08 % at 0.2 V.
     - high
     - ``tails.itail_ua`` is one main tail at VCTRL = 0.2 V, where Ix = 0.4 Itot. The 0.8 % budget is applied there, including the subtraction, and the bench prints the latch tail's spread at the same point.
     - ``make vco-sizing`` sizes the main tails at that point (mos_ss, −40 °C, Ix cap 0.63 Itot) and prints the split against the 0.8 % budget with the subtraction's factors, 0.730 % in the module. The tail Monte Carlo at VCTRL = 0.2 V is not built yet and stays on the pending list as ``ovate:review:mismatch_point``.

Third review
------------

S3 to S6 and S9 to S12 came from readers who had only the requirements and the plan with its output buffer, and S7 and S8 from our own runs with ideal and then real tails. The plan takes each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S3
     - The 50 fF output load on stage 4 takes the top of the span away: with kit passives and ideal tails ss_hot reached only 2.44 to 2.47 GHz, and the loaded swing fell to 350 mVpp at ff_cold.
     - high
     - An output buffer (a fifth CML pair on its own line) drives OUTP and OUTN, and every ring node carries the same MIM.
     - VCO tuning bench at every locked corner with 50 fF on OUTP and OUTN. Not built yet.
   * - S4
     - The tails were sized at gm/ID 25, but at the mismatch row's point gm/ID is about 29, so the tail pair alone gave 0.82 %.
     - high
     - The main tails are sized at the row's point (mos_ss, −40 °C, VCTRL = 0.2 V).
     - ``make vco-sizing`` sizes them there. The tails Monte Carlo is not built yet.
   * - S5
     - Built bottom-up, the bias came to about 347 µA, so the supply reached 2.47 mA at ff_cold.
     - high
     - The bias is built bottom-up in the VCO study, and the ring current, buffer current and reference ratio are traded until ff_cold draws at most 2.25 mA.
     - Supply bench at ff_cold and ff_hot, and the study's bias table. Not built yet.
   * - S6
     - On the main line the buffer's tail falls to about 210 µA at VCTRL = 0.2 V, and its swing depends on its tail's drain capacitance.
     - medium
     - The buffer has its own line, reference leg and precharge, and its swing is measured only with the sized tail in place.
     - Tuning bench at every locked corner, swing at OUTP and OUTN. Not built yet.
   * - S7
     - 0.3 pF on every main tail node pulled ss_hot from 2.92 to 2.12 GHz, and a main tail sized for mismatch at IC 2 carries about 0.21 pF.
     - high
     - The main tails are sized from the drain capacitance the top of the span can carry (0.12 to 0.2 pF), and the sizing module reports the drain capacitance of each size.
     - ``make vco-sizing`` prints the main tail's junction and overlap capacitance from the model (116 fF), and ``tests/test_vco_tails.py`` holds it against an AC simulation. The tuning bench with sized tails is not built yet.
   * - S8
     - A diode-connected reference sits at VDS = VGS and the tails do not, so the tails ran 10 to 13 % short at ss_cold and up to 21 % over at ff_hot, and the supply reached 2.44 mA at ff_cold.
     - high
     - Every tail reference is a replica whose drain sits at the tail's drain voltage.
     - The mirror bench's low-VDS row (M2) shows the loss of a plain mirror, 15.3 % at ss_cold on commit 04568a5. ``make vco-corners`` on commit 50be059 runs the core with replica references: every tail within 2 % of its set value at every corner (−1.07 to +1.31 %), against −13.6 to +23.8 % with diode references. The supply bench from VCTRL is not built yet.
   * - S9
     - A follower from the replica's collector to the line leaves no window that works at both ff_hot and ss_cold.
     - high
     - The collector is held about 0.3 V below VDD, and an amplifier referenced to VDD drives the line.
     - ``make vco-loops`` on commit 50be059 prints VDD minus the collector at every corner, 351 to 405 mV, and ``make vco-corners`` on commit 50be059 each tail's current against its set value. The tuning and supply benches from VCTRL are not built yet.
   * - S10
     - Uncompensated, the replica loop rang at 147 MHz and took 281 ns to settle to 1 %.
     - high
     - Each line's loop is compensated from loop-gain runs at every corner with the extracted line.
     - ``make vco-loops`` on commit 50be059: a loop-gain run per line at every corner, 48 to 75° of phase margin. The start-up bench and the extracted lines are not built yet.
   * - S11
     - With the replica's base at VDD, pulling the collector or the line low when EN is low drew hundreds of µA.
     - high
     - EN switches the replica's base to VSS and opens a header in each line driver.
     - ``make vco-loops`` on commit 50be059: with ENB high and no reference current each line's module draws 0.026 µA at ff_hot. The VCO's power-down bench is not built yet.
   * - S12
     - At the Ix cap of 0.63 Itot the main tail carries 113 µA at ss_cold, the narrow tail and its reference give 0.89 %, and the subtraction multiplies the references' errors by 2.7 and 1.7.
     - high
     - L = 3.2 µm at W about 184 µm, with both references held to about 0.15 %, or Im made directly by a steering V-to-I.
     - ``make vco-sizing``: main tail 182.8 µm by 3.2 µm, tail pair 0.521 %, references 0.148 % and 0.187 %, 0.730 % in total. The tails Monte Carlo split by group is not built yet.

Fourth review
-------------

S13 to S15, S21 and S22 came from two studies of our own of the replica at the best known point (ideal reference currents, one OTA per line), and S16 to S20 from one more reviewer who had only the requirements and the plan with S13 to S15 in it. The plan takes each fix. The replica references of the VCO's core cover the ones marked so; the commits named are the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S13
     - With the replica's base at VDD, 10 of 25 tail figures over five corners and Ix at 0 and 0.66 Itot missed 2 %, all low, worst −4.0 %, because over a cycle the tail's drain sits 20 to 60 mV under the switched value.
     - medium
     - The base sits below VDD by an offset that a real element makes, and the operating point converges at every corner.
     - ``make vco-offsets`` on commit 50be059: three offset rppds on each line at every corner, Ix at 0 and at the cap. ``make vco-corners`` on commit 50be059: every tail within 2 % of its set value (−1.07 to +1.31 %). The bench starts each gate line at 0.45 V; the operating point converged at every corner and both Ix points.
   * - S14
     - Density-matched replicas at N = 1 on the latch and buffer lines drew 420 to 533 µA and amplifiers of 80 to 87 µA, about 2.45 mA at ff_cold before the core reference and the V-to-I.
     - high
     - The latch and buffer replicas run at 1:8, and the density's VBE difference goes into the base offset. The bias table holds ff_cold to 2.25 mA.
     - The latch and buffer lines run at 1:8 with offsets of 70 to 74 mV and 75 to 81 mV (``make vco-loops`` on commit 50be059). ``make vco-corners`` on commit 50be059 prints the supply by branch at tt and ff_cold. The bias table is the next step and is not built yet.
   * - S15
     - A symmetrical OTA at 10 µA with 10 kΩ and 5 pF on the collector and 10 pF on the line took 126 to 375 ns to settle to 1 % after a 1 % step, against a line share of 60 ns.
     - high
     - No capacitance on the line beyond the tails' gates; the loop chosen for the line share.
     - ``make vco-loops`` on commit 50be059: an rppd from the collector to the chain's tap makes the line the one dominant pole, and with no capacitor added every line settles in 19 to 58 ns with 48 to 75° of margin at every corner, the main line at Ix = 0 and at the cap. The start-up bench is not built yet.
   * - S16
     - A main line above N = 2 takes tail and reference from 0.50 % to 0.65 % (N = 4) or 0.87 % (N = 8) at the mismatch row's point.
     - high
     - The main line stays at N = 2, where the Nx = 1 replica matches the Nx = 2 pair.
     - The main reference is half a main tail (design/vco/sizing.csv, ``main_ref``) and its replica is Nx = 1. The tails Monte Carlo is not built yet.
   * - S17
     - A precharge that sets the line but not the collector lets the amplifier pull a correct line away: the tails fell to zero and took 1.08 µs to return.
     - high
     - Collector and compensation held at VDD − 0.3 V while EN is low and during the precharge.
     - The enable step. Not built yet.
   * - S18
     - With EN low the base is pulled to VSS while the offset rppd ties it to VDD, about 86 µA at ff_hot.
     - high
     - A header above the offset rppd, with the base pulled down on its own side.
     - ``make vco-loops`` on commit 50be059: each line's module draws 0.026 µA at ff_hot with ENB high. The VCO's power-down bench is not built yet.
   * - S19
     - A foot switch under a tail group takes gate voltage from the tails, about 13 % of their current for 10 mV.
     - medium
     - Each reference gets its own foot at the same current density, or the cut-off is a header above the loads.
     - The enable step. Not built yet.
   * - S20
     - At 1:8 the latch and buffer loops are about 8 times slower, and three amplifiers at 80 µA would cost 0.22 mA at ff_cold.
     - medium
     - Ratio, amplifier current and compensation are chosen together against the line share and the supply.
     - ``make vco-loops`` on commit 50be059: the 1:8 lines settle in 19 to 41 ns with one amplifier each, drawn for 16 µA, no follower and no boost. The bias table is not built yet.
   * - S21
     - A PTAT base offset left 6 of 70 tail figures outside 2 %, worst +2.8 %.
     - medium
     - The offset is the core reference's temperature-flat current through an rppd, one fixed offset per line.
     - IBIAS (1/R in the study bench) through an rppd on each line: the offsets vary by 2.2 to 5.4 mV over the five corners (``make vco-loops`` on commit 50be059), and every tail is within 2 % (``make vco-corners`` on commit 50be059).
   * - S22
     - Four reference fingers of another width than the tail's ran the latch tails 14 to 20 % high.
     - high
     - Each reference is whole fingers of its tail's finger width and L.
     - tail_mirror_latch and tail_mirror_buffer draw 4 of 32 whole fingers, and the latch and buffer tails are within 2 % at every corner (``make vco-corners`` on commit 50be059). The replica-form mirror bench is the next step.

Plan cases from the first measurements
--------------------------------------

The first cells were measured with our own decks beside the project's runs, and five more cases came out of that. M1 to M5 are kept with the sizing and layout work that answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - tail_mirror_t (268 µm² per side, IC 2) gave 0.51 to 0.71 % per output at −40 °C in a 40-sample kit Monte Carlo, so the tail mirror alone nearly fills the 0.8 % budget.
     - high
     - The VCO's tails are sized from the mismatch module at −40 °C and at the mismatch row's point, with the split shown against the budget.
     - ``tests/test_mismatch.py`` (mirror σ against a 40-sample Monte Carlo), ``tests/test_vco_tails.py`` (the main tail against its reference in a 40-sample Monte Carlo at mos_ss and −40 °C) and ``make vco-sizing``. The tails Monte Carlo split by group belongs to the VCO benches, which are not built yet.
   * - M2
     - The mirror bench holds every output at the reference's VDS, so it reads 0.03 to 0.05 % and never sees the tail's drain near 0.17 V. With the outputs at 0.30 V the output current fell 3.7 % at ss and −40 °C.
     - medium
     - The mirror bench also prints the error with the outputs at the tail's lowest working drain voltage, 0.17 V, held to 5 % in a row of its own.
     - ``spec.mirror_low_vds`` in ``signoff/primitives.toml``, and ``tests/test_mirror_bench.py`` for the bench's worst-of selection. On commit 04568a5 the row fails with 15.3 % (tail_mirror_s) and 12.5 % (tail_mirror_t) at ss_cold, and stands on the pending list as a finding for the VCO's replica references (S8).
   * - M3
     - The extraction sweep started at VGS = 0, but at mos_ff and 85 °C the steepest subthreshold slope lies below 0 V, so n read 0.3 to 0.9 % high.
     - low
     - The sweep starts at −0.3 V.
     - ``tests/test_sizing.py`` (a charge-based EKV curve with known n and I0, and the same curve cut at 0 V) and the corner tables. The nmos at L = 1 µm, mos_ff and 85 °C read n 0.86 % high from 0 V.
   * - M4
     - The table held only for the finger width it was taken at. One 127 µm finger needs 54 mV less VGS and leaks five times more than the same width in 10 µm fingers.
     - medium
     - The table carries the finger width as a column (0.3 to 10 µm), and the sizing repeats the split until the finger count settles.
     - ``tests/test_sizing.py``, gm/ID, VDSAT and intrinsic gain against the model's operating point at IC 0.1, 1 and 10 for nmos and pmos on the drawn finger split.
   * - M5
     - Drawn in one row, tail_mirror_t is 260 × 17 µm, while the block targets about 110 × 110 µm.
     - medium
     - The VCO's tails are drawn as two-dimensional common-centroid arrays.
     - Drawn (tail_mirror_main 97 × 90 µm, tail_mirror_latch 113 × 106 µm, both through signoff on commit 089c4b9), but together 1.7 times the 110 × 110 µm floorplan, so the row stays on the pending list as ``ovate:layout:tail_array_2d`` for the VCO study to move the sizing point or the floorplan.

Review of the primitives
------------------------

The primitives were tried from a fresh clone with an empty HOME, the exploration was compared with an independent table of ngspice operating points and Monte Carlo runs at 100 µA, mos_tt and 27 °C, and our own checks were mutated in a copy and run against eleven layout faults planted at random in copies of the built cells. P1 to P9 are holes in our own checks, P10 and P11 faults in the sizing module, and P12 the test time.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the square split of the LU.b search turned off, every test still passed, because every planted worst point sat at a corner or a box centre. An N+ bar from x = 2 to 40 µm between ties at x = 1 and 44 µm is 21.5 µm from a tie at x = 22.5 µm, and the mutant read 20.0 µm, a pass.
     - medium
     - Cases whose worst point lies at neither: the bar, and a tie ring whose hole is centred 1 µm off the N+ box's centre.
     - ``tests/test_lu_b.py``, with the mutant kept as ``tests/faults/lu_b_keep_none.patch``.
   * - P2
     - LU.b with the p-well taken as the cell less NWell and N+ as Activ less pSD (no PWell:block, DigiSub border or nSD:block) passed every test, because the test drawer could not draw those layers.
     - medium
     - The drawer and the test's own distance model take PWell:block, nSD:block and DigiSub, with N+ and ties under each and ties cut by a DigiSub edge.
     - ``tests/test_lu_b.py``, with one deliberate test bug for each dropped layer.
   * - P3
     - The layout check never saw an active unit in the bottom row of an array, so checking only the top row passed.
     - medium
     - A bottom-row case, and the row count held to rows + 2 · dummies_per_end.
     - ``tests/test_layout_check.py``.
   * - P4
     - The moved-unit tests of the MIM array shifted the centroid by 62 to 125 nm, so a tolerance ten times too loose passed.
     - low
     - One unit moved so that the centroid lands just inside and just outside one grid step.
     - ``tests/test_mim_array_layout.py``.
   * - P5
     - With metal under the inductor marker dropped from the neighbours of TM2.bR as well as from the wide lines, a 4.9 µm space beside a marked neighbour read "none found".
     - medium
     - The marked neighbour case, and M1.f, Mn.f and TM2.bR at exactly their width and just past it.
     - ``tests/test_wide_metal.py``, with ``tests/faults/wide_metal_ind_neighbours.patch``.
   * - P6
     - A GDS with shapes only on layers that a measurement does not read passed all eleven wide-metal rules and LU.b.
     - medium
     - Either measurement stops with exit 2 on a cell with no shape on any layer it reads. The MIM arrays hold no front-end layer, so make does not ask LU.b of them.
     - ``tests/test_lu_b.py``, ``tests/test_wide_metal.py`` and ``tests/test_cells.py``.
   * - P7
     - The wide-metal script read a rule value of ``true`` as 1.0 µm and accepted the string "0.22", and LU.b took an infinite limit, which passes every cell. The rppd check skipped its unit comparison when ``units_per_load`` was missing or text, and the MIM check printed a missing unit size as 0.000 × 0.000 µm and crashed on text.
     - medium
     - Every rule value and parameter is read by type and refused with its name and value.
     - The broken-table and garbled-parameter tests of each check.
   * - P8
     - The wide-metal test took its search window from the module it tests, and the LU.b drawing-order test passed with both outputs empty.
     - low
     - The window is the test's own number, and both drawing-order tests parse their outputs.
     - ``tests/test_wide_metal.py`` and ``tests/test_lu_b.py``.
   * - P9
     - rppd_wide with its second dummy from the right moved 1 µm toward the end merged two dummy bodies and left 1.4 µm instead of 0.4 µm beside the last OUT2 unit, and the layout check, DRC and LVS all passed.
     - medium
     - The rppd, MIM and MOS checks hold the dummy count from the parameters and the unit pitch along every row, the rppd check the unit size and the level of its bodies, and the MOS check the dummies per end.
     - The planted faults ``rppd_dummy_moved.patch``, ``rppd_dummy_raised.patch`` and ``mos_dummy_moved.patch``, and synthetic cases in each check's tests.
   * - P10
     - The paper's fTi relation on drawn L and toxo read 73 to 86 % under the PSP operating point at L = 0.13 µm and 23 to 54 % under at L ≥ 1 µm, so the exploration put 800 MHz at L = 1 µm only from IC 5.6, where an operating point gives about 920 MHz at IC 3.
     - medium
     - The table carries the model's Cgs + Cgb per gate area at eight IC points, and fTi is taken from it. The paper's figure is printed beside it.
     - ``tests/test_sizing.py`` (fTi against an operating point at IC 0.1, 1 and 10, L = 0.13 and 1 µm, within 15 %) and ``tests/test_exploration.py`` (the verdicts at the compared points).
   * - P11
     - VA was interpolated between IC 0.1, 1 and 10 and held flat outside, so the gain verdicts moved by 10 to 15 %. At L = 1 µm an operating point gives 38.4 V/V at IC 0.3, where the module passed 40 V/V.
     - medium
     - VA at eight IC points from 0.01 to 30, with gds taken as a centred difference at |VDS| = 0.6 V, where the operating points are read. A forward difference to 0.7 V had read the pmos VA up to 17 % high at IC 30.
     - ``tests/test_sizing.py`` (VA and gain against operating points at IC 0.3 and 30, L = 1 and 5 µm, both models) and ``tests/test_exploration.py``. The pmos gain at L = 1 µm and IC 30 reads 8.0 % high against a 7 % band and stands as a listed miss, because gm/ID from the EKV relation reads 7.9 % high there.
   * - P12
     - pytest ran on one core and took 6 min 22 s of ``make test`` on 8 cores.
     - low
     - pytest-xdist with one worker per core that make may use, each test file on one worker.
     - The .ci/run wall times on 8 and 2 cores in the README.

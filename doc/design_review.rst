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
     - The mirror bench's low-VDS row (M2) shows the loss of a plain mirror, 15.3 % at ss_cold on commit 04568a5. The supply and tuning benches with the replica references are not built yet.
   * - S9
     - A follower from the replica's collector to the line leaves no window that works at both ff_hot and ss_cold.
     - high
     - The collector is held about 0.3 V below VDD, and an amplifier referenced to VDD drives the line.
     - Supply and tuning benches printing each tail's current against its set value. Not built yet.
   * - S10
     - Uncompensated, the replica loop rang at 147 MHz and took 281 ns to settle to 1 %.
     - high
     - Each line's loop is compensated from loop-gain runs at every corner with the extracted line.
     - Start-up bench at every locked corner, and a loop-gain run per line. Not built yet.
   * - S11
     - With the replica's base at VDD, pulling the collector or the line low when EN is low drew hundreds of µA.
     - high
     - EN switches the replica's base to VSS and opens a header in each line driver.
     - Power-down bench at ff_hot with VCTRL at 0 V and at VDD. Not built yet.
   * - S12
     - At the Ix cap of 0.63 Itot the main tail carries 113 µA at ss_cold, the narrow tail and its reference give 0.89 %, and the subtraction multiplies the references' errors by 2.7 and 1.7.
     - high
     - L = 3.2 µm at W about 184 µm, with both references held to about 0.15 %, or Im made directly by a steering V-to-I.
     - ``make vco-sizing``: main tail 182.8 µm by 3.2 µm, tail pair 0.521 %, references 0.148 % and 0.187 %, 0.730 % in total. The tails Monte Carlo split by group is not built yet.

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

Design review
=============

Before any design work the VCO plan was taken apart against the product brief and the locked limits alone. Concrete cases were worked through it with figures read from the kit's model files, and only faults with a failing case were kept. The plan was changed for every finding below, and no limit was eased.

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
     - Power-down bench at ff_hot with VCTRL at 0 V and at VDD. Not built yet.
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

A second reading of the plan and the specification found two more cases. Nothing was simulated for them, because the blocks they concern are not built yet. Both hold for the plan as written.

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
     - Tail Monte Carlo at VCTRL = 0.2 V. Not built yet, on the pending list as ``ovate:review:mismatch_point``.

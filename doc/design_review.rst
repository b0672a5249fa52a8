.. ----------------------------------------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their fixes
.. ----------------------------------------------------------------------------------------------------------

=====================================
arkquadpll design review of the plan
=====================================

1. First review
===============

The plan was reviewed before any circuit was drawn by reviewers who were given only the specification and the
plan. Every fault below was shown with a worked case. No circuit was simulated for the review itself. The table
gives the fix and the test or run that now covers each fault, or says that the covering part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A proportional gain of 0.30 a cycle with the zero at a quarter of crossover peaks at 1.3 to 1.4 dB at
       tt and up to 2.3 dB at ff, and a low zero alone leaves a 200 ns pole that misses the 400 ns relock.
     - high
     - Zero at 0.08 of crossover, R_P C_P of half a reference period, GEAR for relock.
     - Model rows bw_min, bw_max, peaking and relock (model not built yet).
   * - DR-2
     - A four-step binary search can end a full step plus a count below the target, outside the band's reach,
       and a single NMOS transconductor is cut off at the bottom of VI's range.
     - high
     - Fifth count keeps the nearer neighbour, Kvco_I of at least 2 GHz/V at ss, complementary VI
       transconductor.
     - Ring bench rows band_low, band_high and band_overlap; logic bench (not built yet).
   * - DR-3
     - A tail source under div2's clock pair is left with about 30 mV at ss, so it collapses at each crossing.
     - high
     - No tail under the clock transistors.
     - div2 netlist has no tail device; div_fmax rows on the divider bench (bench not yet in the configuration).
   * - DR-4
     - At ss in fallback mode the ring can outrun the divider during acquisition and stay there.
     - high
     - VP and VI effects clamped in the ring, clamped maximum held below the divider's maximum.
     - Ring bench prints f_clamp_ghz. The row that compares it with the divider is not built yet.
   * - DR-5
     - A lock detector of two exact windows declares lock on a loop railed 0.4 % slow.
     - high
     - Eight exact windows, any miss drops lock, running REF minus fb count.
     - Logic bench (not built yet).
   * - DR-6
     - VMID is the return of R_P, so a weak VMID cuts beta_p by about 40 %.
     - medium
     - C_M of 10 pF on VMID in the filter cell.
     - filter netlist holds C_M; step_agree (model not built yet).
   * - DR-7
     - A 0.1 % frequency difference between the preset and the loop leaves a steady error of 21 % of the step.
     - medium
     - The model starts from the run's own frequency offset, and the ring bench and the loop share one time step.
     - Both decks use the same 2 ps maximum step; step_agree (model not built yet).
   * - DR-8
     - A search ending at code 0 or 15 flags targets that the end band can still reach.
     - medium
     - Count again with VI at the far end of its range before flagging.
     - Logic bench (not built yet).
   * - DR-9
     - The loop corner and the quadrature bench were under-counted in CI time.
     - medium
     - Loop bench measures only what it needs, one time step chosen by a convergence check.
     - The loop bench prints its CPU seconds (cpu_s).
   * - DR-10
     - The quadrature statistic reads about 3.5 sigma, and the clocked transistors were missing from the split.
     - medium
     - Spacing's own 3 sigma budgeted at 1.6 ps with the clocked transistors.
     - quad_error (quad bench not built yet).
   * - DR-11
     - Kvco follows f / I only for a fully starved ring, so beta_p moves 1.3 to 1.6:1 over corners.
     - medium
     - Kvco read for every band and corner; a pump trim if the spread passes 25 %.
     - bw_min and bw_max (model not built yet).
   * - DR-12
     - A peak-to-peak hold figure passes a loop that never corrected its 50 ps start.
     - medium
     - Largest absolute edge error over the last 20 cycles.
     - lock_tt and lock, measured by benches/measure.py with its unit tests.

2. Second review of the plan
============================

Two further cases were worked through the plan by reading it and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A band chosen at -40 C and 0.665 V sits up to 3.6 % from the target, leaving about 2 % of VI's reach.
       Warmed to 125 C at a fixed code, a plain ring slows by about 15 %, so VI rails and lock is lost.
     - high
     - Fixed-code drift budget over temperature, IBV given a temperature slope in the bias cell, VI's reach
       sized to what is left.
     - Still open and on the pending list. The ring runs faster hot at a fixed current (+6.3 % at ss, +9.2 % at
       ff from -40 to 125 C with a flat 10 uA reference), and the present PTAT bias adds about 16 %. A bias
       variant with a falling IBV held the drift within 1.1 % but left 41 MHz of band coverage at ss and a
       1.96:1 corner spread, so it is not adopted yet.
   * - SR-2
     - Pump currents scaled by 1/N give beta_p = k c R_P / N, 14 % higher at ratio 7 than at 8, on top of the
       budgeted gain spread.
     - high
     - Pump currents are plain replicas of the band current. MOD is no longer a pump input.
     - pump netlist has no MOD port; bw_min and bw_max at both ratios (model not built yet).

3. Review of the changed plan
=============================

The plan was changed for SR-1 and SR-2, and because no resistor may stand outside the filter cell. A reviewer
given only the specification and the changed plan worked cases through it with a sampled model of the loop
(one step a reference cycle). No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - With triode-MOS degeneration R_P gm no longer tracks the resistor spread. A 25 % ring spread and R_P at
       +-20 % give 11.2 to 34 MHz, outside 14 to 28 MHz.
     - high
     - Make the gain track again (a replica of R_P setting the proportional current, or a calibrated 3-bit
       pump trim).
     - bw_min and bw_max (model not built yet). Pending.
   * - CR-2
     - GEAR raises both pump currents by one factor, so the zero does not move and the 200 ns pole stays. Relock
       from 4 % takes about 740 ns at ss.
     - high
     - GEAR raises Ip by G and Ii by G squared (G about 3).
     - relock (model not built yet). Pending.
   * - CR-3
     - The selection error omits one count (1.56 %), so it is 3.2 % at code 15 and 4.7 % at code 0. The reach
       needs Kvco_I of at least 2.7 GHz/V at the top code.
     - high
     - Park VI at VMID on a ratio switch, raise the Kvco_I floor.
     - Ring bench overlap; logic bench (not built yet). Pending.
   * - CR-4
     - A temperature slope on IBV that holds frequency also shrinks VI's relative reach by the same 15 %.
     - medium
     - State the Kvco_I floor at ss, 125 C and the top code.
     - Pending, with SR-1.
   * - CR-5
     - A residual preset offset of 0.5 % stretches the loop run past 30 minutes.
     - medium
     - The loop bench refines VI by secant steps until the ring is within 300 ppm of the target.
     - benches/loop.py preset search.
   * - CR-6
     - ASAP7 draws one gate length, so the l=42n mirrors may not be drawable.
     - low
     - Replace them by stacked minimum-length devices before layout.
     - Not built (no analog layout on this kit). Pending.

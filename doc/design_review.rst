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
     - Model rows bw_min, bw_max, peaking and relock at every corner and mode.
   * - DR-2
     - A four-step binary search can end a full step plus a count below the target, outside the band's reach,
       and a single NMOS transconductor is cut off at the bottom of VI's range.
     - high
     - Fifth count keeps the nearer neighbour, Kvco_I of at least 2 GHz/V at ss, complementary VI
       transconductor.
     - Ring bench rows band_low, band_high and band_overlap; logic bench cases between_bands_lower and
       between_bands_upper.
   * - DR-3
     - A tail source under div2's clock pair is left with about 30 mV at ss, so it collapses at each crossing.
     - high
     - No tail under the clock transistors.
     - div2 netlist has no tail device; div_fmax_cc and div_fmax_fallback on the divider bench, driven by a copy of
       the ring's output stage.
   * - DR-4
     - At ss in fallback mode the ring can outrun the divider during acquisition and stay there.
     - high
     - VP and VI effects clamped in the ring, clamped maximum held below the divider's maximum.
     - Row ring_clamp_below_div2 holds f_clamp_ghz under 28 GHz at every corner and mode, set from div2's
       measured range (RR-26), and rows div78_clamp_ratio8 and div78_clamp_ratio7 clock div78 at 4.6 GHz.
   * - DR-5
     - A lock detector of two exact windows declares lock on a loop railed 0.4 % slow.
     - high
     - Eight exact windows, any miss drops lock, running REF minus fb count.
     - Logic bench cases slipping_loop (0.4 % slow never locks) and ratio_switch (no sticky flag).
   * - DR-6
     - VMID is the return of R_P, so a weak VMID cuts beta_p by about 40 %.
     - medium
     - C_M of 10 pF on VMID in the filter cell.
     - filter netlist holds C_M; step_agree on the loop bench.
   * - DR-7
     - A 0.1 % frequency difference between the preset and the loop leaves a steady error of 21 % of the step.
     - medium
     - The model starts from the run's own frequency offset, and the ring bench and the loop share one time step.
     - The preset, loop and model decks share one maximum step (3 ps), the loop deck's VI is trimmed on that deck,
       and the model starts from the run's own offset, read with VP taken back to VMID, in step_agree.
   * - DR-8
     - A search ending at code 0 or 15 flags targets that the end band can still reach.
     - medium
     - Count again with VI at the far end of its range before flagging.
     - Logic bench cases end_band and end_band_low (locked, not flagged) and unreachable (flagged).
   * - DR-9
     - The loop corner and the quadrature bench were under-counted in CI time.
     - medium
     - Loop bench measures only what it needs, one time step chosen by a convergence check.
     - The loop bench prints its CPU seconds (cpu_s).
   * - DR-10
     - The quadrature statistic reads about 3.5 sigma, and the clocked transistors were missing from the split.
     - medium
     - Spacing's own 3 sigma budgeted at 1.6 ps with the clocked transistors.
     - quad_error on the quad bench, which runs in CI (RR-18).
   * - DR-11
     - Kvco follows f / I only for a fully starved ring, so beta_p moves 1.3 to 1.6:1 over corners.
     - medium
     - Kvco read for every band and corner; a pump trim if the spread passes 25 %.
     - bw_min and bw_max over every band at every corner and mode.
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
     - band_temperature_hold on the temphold bench, still open and on the pending list. On the resistor-set
       bias a band searched at -40 C for 4.2 GHz runs 12.0 % faster at tt and 16.0 % faster at ff at 125 C
       and 0.665 V, so VI can't bring it down to the target (margins of -0.09 % and -1.15 % in the sign-off run
       of commit 042a723). It holds at ss and at 0.735 V at every corner (design failure notes, section 32).
       The IBV slope is not built yet.
   * - SR-2
     - Pump currents scaled by 1/N give beta_p = k c R_P / N, 14 % higher at ratio 7 than at 8, on top of the
       budgeted gain spread.
     - high
     - Pump currents are plain replicas of the band current. MOD is no longer a pump input.
     - pump netlist has no MOD port; bw_min and bw_max at both ratios.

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
     - The VP pairs are degenerated by 24 kohm ideal resistors scaled by rscale, a replica of R_P's spread, so
       gm_P R_P moves 1.26:1 from ss to ff (1.80:1 with the triode devices). These are the only resistors
       outside the filter cell.
     - bw_min, bw_max and peaking on the model bench at every corner and mode.
   * - CR-2
     - GEAR raises both pump currents by one factor, so the zero does not move and the 200 ns pole stays. Relock
       from 4 % takes about 740 ns at ss.
     - high
     - GEAR raises Ip by G and Ii by G squared. Headroom at ss limits G to about 2 (Ip x1.95 and Ii x3.95 at
       ss), and GEAR is held for 192 cycles after a ratio switch (RR-22).
     - Pump bench row pump_gear_square; relock on the model bench.
   * - CR-3
     - The selection error omits one count (1.56 %), so it is 3.2 % at code 15 and 4.7 % at code 0. The reach
       needs Kvco_I of at least 2.7 GHz/V at the top code.
     - high
     - Kvco_I floor of 2.7 GHz/V at the VI where each band meets its target. A park of VI at VMID on a ratio
       switch was built first and then dropped, because the stopped pumps let the phase run and relock took
       417 to 500 ns (section 14 of the design failure notes). The switch keeps the loop closed.
     - Ring bench row ring_kvco_i (least 3.27 GHz/V at ss in the sign-off run of commit 042a723); relock;
       logic bench case ratio_switch.
   * - CR-4
     - A temperature slope on IBV that holds frequency also shrinks VI's relative reach by the same 15 %.
     - medium
     - State the Kvco_I floor at ss, 125 C and the top code.
     - Pending, with SR-1 (band_temperature_hold).
   * - CR-5
     - A residual preset offset of 0.5 % stretches the loop run past 30 minutes.
     - medium
     - The loop bench refines VI by secant steps until the ring is within 300 ppm of the target.
     - benches/loop.py preset search.
   * - CR-6
     - ASAP7 draws one gate length, so the l=42n mirrors may not be drawable.
     - low
     - Replace them by stacked minimum-length devices before layout.
     - Every device in the cells is now drawn at l=21n, longer sources and mirrors as two-high or four-high
       stacks and MOS capacitors as single devices with more fins (design failure notes, sections 24, 25, 26
       and 31). Reading of the netlists. No analog layout is drawn on this kit.

4. Review of the first transistor loop
======================================

The landed netlists and benches of the first loop were read device by device, its edge errors read at each
corner, and single benches run at single corners. The cases below were repaired in the netlists, benches, logic
and model. RR-9, RR-11 and RR-12 belong to the corners work and are on the pending list where they are rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The pumps copied the band current alone while the ring's gain follows its whole control current, so
       beta_p spread 1.67:1 over the bands that reach 4.8 GHz at tt and 1.94:1 at ff.
     - high
     - The vco copies its whole control current to the pump (ICTL, one eighth of the ctl diode, now 1/64 after
       RR-15), and the pump's proportional and integral references mirror ICTL. The VP pairs are degenerated by
       resistors that follow rscale (CR-1).
     - bw_min, bw_max and peaking on the model bench over every band that reaches each ratio, every corner and
       mode, with the pump's gain taken from short pulses through the PFD. step_agree on the loop bench holds
       the model to the transistor loop at every corner.
   * - RR-2
     - The ring sat latched after a 1 ns supply ramp in 36 of 36 cases, and every deck hid it with .ic on the
       ring nodes.
     - high
     - A weak sense stack on stages 1 and 2 detects the latched state and a filtered kick pulls p1 and p2 high,
       with matched dummies on n1 and n2. In this release every stage is sensed and the kick is differential
       (design failure notes, 25.6 and 28.5). The loop deck, the model's power deck and the quad bench's last
       two fallbacks start the detector node at 0 V, its level in a running ring, because without it their
       operating points fail (29.5). No deck sets a ring stage node.
     - Startup bench row ring_startup (bands 0, 7, 8, 15, three VI points, supply ramp and PD falling) at every
       corner and mode.
   * - RR-3
     - bias, pfd, pump, div78 and buffer had no row, so nothing ran them, and divide-by-7 was judged nowhere on
       transistors.
     - high
     - Own rows on each block bench at every corner, with the bar's origin beside each row in the
       configuration.
     - div78_ratio8, div78_ratio7, div78_switch, bias_settle, bias_pd_current, bias_vmid, pfd_reset,
       pfd_gain_late, pfd_gain_early, pfd_skew, buffer_duty_min, buffer_duty_max, pump_mismatch,
       pump_mismatch_gear, pump_gear_square, pump_hold.
   * - RR-4
     - The divider was driven by pulses through 200 ohm, the PFD loaded by 4 fins, the buffer fed the wrong
       swing, and the lane data were ideal sources.
     - medium-high
     - div2 is driven by a copy of the ring's output stage with its six buffers as load, and the sweep runs until
       division fails. The PFD drives copies of the pump's steering switches, the buffer is fed by div2, and the
       lane data come through a source resistance.
     - div_fmax_cc and div_fmax_fallback, pfd_skew, buffer_duty_min and buffer_duty_max. The clock-controlled
       gain is given in the datasheet without a claim of saving.
   * - RR-5
     - GEAR raised both pumps by one factor, and the VI hold levels sat at vdd/3 and 2 vdd/3 inside VI's range.
     - high
     - GEAR raises Ip by about G and Ii by about G squared, and the hold levels are 0.2 V and vdd - 0.2 V within
       9.0 mV at every corner. A ratio switch keeps the loop closed with GEAR raised, now for 192
       cycles (RR-22).
     - pump_gear_square and pump_hold on the pump bench; relock on the model bench; logic bench ratio_switch.
   * - RR-6
     - 180 of 410 transistors had no size reason, block decks included the kit's models by an absolute path,
       and the divider reset release was written twice.
     - style
     - Every device of vco, pump, pfd and div78 has a reason or a matched-to label, the decks include no model
       file, and the loop bench passes the reset release to its deck.
     - Reading of the netlists.
   * - RR-7
     - From the 50 ps start, ss fell to -15 ps and crept back over about 19 cycles, and ff climbed to +20.2 ps at
       cycle 12 and decayed over about 56.
     - medium-high
     - The deck's shunts had set a static offset, and the preset deck's ring ran apart from the loop's, so the
       loop deck now trims VI itself and its offset is read with VP taken back to VMID (design failure notes,
       12.13 to 12.15). The ff run's VI was still recovering from the start at cycle 41, with the detector's own
       input skew against a slow reference edge adding a few ps, so the run lasts 50 cycles (12.17).
     - lock and lock_tt over the last 20 of 50 cycles at every corner, lock_count, lock_sign and step_agree on
       the loop bench.
   * - RR-8
     - The ring's supply sensitivity (about 3.3 GHz/V at tt) was in no budget.
     - medium
     - The ring bench prints it near 4.8 GHz at every corner (supply_ghz_per_v, VI held against VSS), and the
       datasheet states what 5 mV of ripple does. Supply ripple is deterministic and stays out of rj_ps.
     - Ring bench figure supply_ghz_per_v, printed and not judged.
   * - RR-10
     - The sign-off took 164 CPU-minutes, and on a loaded machine all six ring runs passed their 20-minute
       limit.
     - medium
     - The ring bench runs one transient a band as a staircase of VI and VP levels. The ring, start-up, model
       and loop decks run at 3 ps, the coarsest step the convergence check allows, once the phase buffers in the
       preset and model decks carry their real loads. The model's ring runs load div2 with the buffers' input
       gates, and each bench's limit is at least three times its CPU time.
     - CI's own time on a clean clone: 31 minutes and 140 CPU-minutes, from 40 minutes and 208, after KLU on the
       decks whose operating point holds with it, one model ring run through every band, and the loop's step
       parameters measured in its preset band alone.

5. Review of the ring and bias revision
=======================================

The revision of the ring and its bias (architecture rules 9 to 12) was given to a reviewer who had no part in
it, with the specification, the limits and the netlists of the first loop (RR-13 to RR-17). RR-18 to RR-22 come
from reading the landed files and runs. The first cells built for RR-13 to RR-16, RR-19 and RR-21 missed rows
that the first loop met (design failure notes, section 23). Their second build is in this release: the bias of
section 24, the ring of sections 25 and 28 with the fixes of section 29, the drawable div2 and buffers of section
26 and the drawable pump and PFD of section 31. Each row names the run that covers it, most often the sign-off
run of commit 042a723, which carries every one of these cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-13
     - Anti-parallel devices across the filter's resistor leave the band current 46 % low at the first count
       (107 ns) and 27 % low on average over it, so the search ends about 10 % high.
     - high
     - A bypass across the filter's resistor and a boost pair eight times the IBV diode's, both switched in by
       the logic's settle output from reset, and from every PD fall, until the 32 bias cycles end (design
       failure notes, section 24).
     - bias_band_settle on the settle bench (band current within 0.5 % of its final value at 107 ns): 0.074 %,
       0.087 % and 0.110 % at tt, ss and ff in the sign-off run of commit 042a723. The logic bench's reset case
       checks that settle falls exactly 32 cycles after pd.
   * - RR-14
     - The ring's tails and pb copy IBV ahead of a filter at the band legs, a 1 MHz pole removes too little of
       the bias's noise, and the ring draws 0.23 mW against about 2 mW planned.
     - high
     - IBV filtered once in the bias cell (100 kOhm and 20 pF), the core at 40 uA a branch in strong inversion,
       and the ring at about eight times its stage current with stacked current sources.
     - jitter on the model bench at ss, sign-off run of commit 042a723: 2.49 ps with CCM = 1 and 2.47 ps with
       CCM = 0, against 13.92 ps before. The control mirrors give 1.83 ps, the ring stages 1.42 ps and the bias
       0.59 ps, over its 0.5 ps share. The vco draws 2.07 mW at tt.
   * - RR-15
     - More control current with fixed transconductors cuts Kvco_I and each band's reach below the band step.
     - high
     - Both transconductors scale with the control current and ICTL falls from 1/8 to 1/64 of it. The VP path
       is one PMOS pair with a resistor between its sources and two NMOS devices for the top of VP's swing
       (design failure notes, 25.3 and 28.2).
     - Sign-off run of commit 042a723: ring_kvco_i (least 3.27 GHz/V at ss) and band_overlap (least 17.9 %) on
       the ring bench, and bw_min and bw_max on the model bench (21.26 to 24.72 MHz, beta_p 0.320 to 0.356 over
       every band, ratio, corner and mode).
   * - RR-16
     - The PTAT pair's 4 mV offset against 46 mV at -40 C moves every copied current 8.7 % at 1 sigma.
     - high
     - A reference set by Nset's gate-source voltage (0.31 V at tt) across a resistor.
     - band_reach_fail on the quad bench, 0 seeds without a band in both modes in the sign-off run of commit
       042a723 (RR-18). A 30-seed run of the bias alone at tt gave 2.08 % (1 sigma) on the reference current
       (note 24.8).
   * - RR-17
     - Stacks push the sign-off past its CPU budget.
     - medium
     - MOS capacitors as single devices with more fins, stacks only where length matters.
     - The vco holds 165 devices against 97 and the pump 166 against 130 (notes 28.5 and 31). The sign-off run of
       commit 042a723 took 262 CPU-minutes against the architecture's 200, with its loop runs at 16 to 27
       CPU-minutes against 13 to 14 before. The budget stays on the pending list (signoff_cpu_budget).
   * - RR-18
     - No bench in the release measured quadrature, and the pending figure belonged to cells not in it.
     - medium
     - The quad bench runs in CI on the release's cells (30 seeds at ss, both modes).
     - quad_error and band_reach_fail. In the sign-off run of commit 042a723 the bench ran all 30 seeds in both
       modes and read 3.52 ps with CCM = 1 and 3.50 ps with CCM = 0, with band_reach_fail at 0. Its fallbacks
       end with the ring's latch detector started low (note 29.5), which 10 and 13 seeds needed. quad_error
       stays pending, and the attempts of notes 28.10, 30 and 34 are not in this release.
   * - RR-19
     - The cells of the quadrature attempts stopped the ring bench with "Timestep too small", cause unknown.
     - medium
     - Each stop was rerun on the default solver and at 1 ps. The weakly held nodes were the start-up
       detector's inverter output and div2's clock-switch nodes on the ring's first edges (notes 21.2 to 21.6).
       The ring bench now runs on the default solver with SETTLE high, and the ring, start-up and loop decks
       take 2 ps above 0.72 V (notes 25.7, 25.8 and 29.3).
     - The ring bench at tt, ss and ff in both modes, and the loop bench at ff, in the sign-off run of commit
       042a723.
   * - RR-20
     - Files the release carries but never runs, and an import circle between two benches.
     - style
     - The two development decks that nothing ran are removed (note 33.1). The noise estimate's physics is in
       the model already, and the ngspice runner has left the model bench for a module of its own (note 33.2).
     - Reading, the unit tests, and the noise figures recomputed from saved ss runs, equal to the last digit.
   * - RR-21
     - The ring's supply sensitivity (3.1 GHz/V at tt near 4.8 GHz) is held by nothing, and the datasheet gave
       no phase excursion for a supply step.
     - medium
     - The transistor loop at tt, locked, with VDD stepped up by 35 mV, gives the clock's phase excursion. The
       ring's fixed band current now flows through a resistor from its control node and rises with the supply
       (note 25.4).
     - make supply-step at tt on these cells: 124.8 ps on transistors against 289 ps before (datasheet, section
       8.8). The ring bench prints -0.51, +0.70 and -1.02 GHz/V at tt, ss and ff in the sign-off run of commit
       042a723.
   * - RR-22
     - The model held VP within VMID +- 0.1 V by a constant of the model bench, while the transistor loop at tt,
       locked and with VDD stepped up by 35 mV in 100 ps, drove VP 339 mV below VMID. Given the same frequency
       step the model peaked at 599 ps against 276 ps on transistors.
     - medium
     - The model bench measures the ring's frequency against VP from rail to rail in every band and the ends of
       VP's range with the pump held on, and the model integrates the ring's phase over that VP curve with VP
       limited to those ends. With the whole range relock at ss read 403.3 ns, so GEAR was held for 128 cycles
       in place of 96 (notes 22.3 and 22.7). On this release's cells relock at ss hung on the stored band, and
       GEAR is held for 192 cycles (note 29.1).
     - The model bench's VP curve and range at every corner and mode, and relock on the model bench (350.0 ns at
       ss in the sign-off run of commit 042a723). The model's unit tests, the logic bench's
       ratio_switch case, and the supply step record (make supply-step at tt: transistors 124.8 ps, model
       72.7 ps, model with the old clamp 78.7 ps).

6. Review of the IBV filter change
==================================

The first bias attempt set the IBV filter's resistor large, so that the pole is set by R C rather than by C
alone, against the plan's rule that the resistor's own noise stay under the diode's above the pole. That change
was given to a reviewer who had no part in it, with the specification and the plan, and worked with arithmetic
and short operating-point runs of the kit. The bias cell in this release keeps a large resistor at 100 kOhm,
with 20 pF (design failure notes, section 24).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR-1
     - Above the pole the phase noise of the filtered resistor falls as 1/f^4 while the loop's high-pass is of
       first order above its zero, so the jitter gathers at 1 to 5 MHz. With R = 400 kOhm and C = 2.5 pF the
       resistor alone takes 0.19 to 0.64 ps at ss and up to 1.24 ps at the passives-low crossing.
     - medium
     - The noise goes as 1/(R C^2), so C is raised with R. This release has 100 kOhm with 20 pF, which the
       bias cell's own .noise puts at about half the share of 400 kOhm with 5 pF (note 24.7).
     - rj_bias_ps on the model bench at ss, sign-off run of commit 042a723: 0.59 ps, over its 0.5 ps
       share, with the jitter row met. Open.
   * - FR-2
     - A PD that stops the diode but leaves IBV on C keeps the ring running, and a PD fall without a reset that
       raises no SETTLE leaves IBV charging through R at the first count.
     - high
     - The bias clamps IBV and the diode gate in PD, and the logic raises settle again whenever the bias is
       restarted from power-down.
     - The logic bench's reset case, and in the sign-off run of commit 042a723 bias_band_settle after PD falls
       and ring_startup from PD falling, on the bias cell that clamps IBV.
   * - FR-3
     - Gate leakage of the ring's mirrors through a large R moves the band current after SETTLE opens.
     - medium
     - Keep leakage times R under about 0.7 mV (0.5 % of band current). Rfilt is 100 kOhm, and the boost pair's
       leakage goes to the diode once SETTLE falls (notes 23.2, 24.3 and 24.6).
     - bias_band_settle, the band current with SETTLE low against its final value, at most 0.110 % in the
       sign-off run of commit 042a723. A DC comparison put the step at SETTLE's fall at -0.11 % at ss and
       -0.12 % at ff (note 24.6).
   * - FR-4
     - Band legs switched at their gates would dump charge onto C at each code change.
     - low
     - The legs are switched at their drains, and every gate stays on IBV.
     - The vco netlist in this release (a switch in series with each leg).

7. Review of the release with the ring and bias at their budget
===============================================================

The release with the ring and bias at their budget was read and run from a clean clone of commit 504ee1c: the
bias, vco, div2 and cml2cmos cells, the ring, preset, loop and quad decks, the flow's constraints and the pending
list. RR-23, RR-24, RR-26, RR-27 and RR-28 are mended in this release. RR-25 and RR-29 are mended in part, and
what is left of them stands on the pending list. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-23
     - Decks stop with "Timestep too small" 0.05 to 0.5 ns after the operating point, because the ring starts at
       its metastable point with CKP and CKN both low and div2 exactly symmetric, and div2's latches regenerate
       from that saddle. 20 of 30 quad chains needed an operating-point fallback.
     - high
     - Every deck that does not judge start-up (ring, preset, loop, model ring and power, impulse sensitivity, quad,
       temperature hold, and the divider and buffer benches) starts from one preset: the ring in a state of its
       running cycle, div2's slave with QP high and QN low, the latch detector low (design failure notes, 35 to 37
       and 39). The start-up bench keeps none. The remaining stops were not the preset's: the output stages switch
       CKP and CKN in 2.6 to 4.8 ps, and a 3 ps step stopped on their first edges, so the ring, temperature-hold and
       loop decks take 2 ps at every corner, each checked against a 1 ps default-solver run (notes 35.2, 35.3, 36.1
       and 36.2). A stop mid-run at a reference edge met the fixed 2 ps step with the trapezoidal rule at ss and with
       gear at ff, so the loop bench's probes and lock run take the trapezoidal rule at 1 ps, with gear at 2 ps
       behind them where a deck stops (notes 36.4 to 36.6 and 41). The bias bench's stop at ss, -40 C and 0.665 V
       came from two floating nodes of its start-up pull-up with no wire load (note 38.3).
     - The sign-off run of commit a4a7689: every ring, quad, temperature-hold, start-up and loop run at tt, ss and ff
       ran through, and the model bench's except the power deck's first operating point at ff (note 43.3). The loop
       bench locked at every corner on its first setting (6.24, 2.22 and 7.66 ps, loop_method 0). The quad bench
       printed op_fallback_seeds 0 in both modes, against 20 and 21 seeds needing a fallback before. The power
       deck's failed operating point at ff came from its gminsteps=50, which selects spice3's gmin stepping, and
       with ngspice's default it converged at 1e8 at every corner and mode (note 44). In the sign-off run of
       commit 36f820f every deck ran through, no model deck printed an operating-point fallback, and the loop
       locked at every corner on its first setting (note 48).
   * - RR-24
     - quad_error was met only on output stages that were not in the release (3.52 and 3.50 ps in it), and the
       split by block was never run on them.
     - high
     - The ring's output stages at 8 and 16 fins with the 1-fin cross pair are in the vco cell. The split by
       block ran for all five blocks in both modes (note 37.4, quad split document). The buffers (2.52 and 2.26
       ps) and the vco (1.79 and 1.81 ps) stay over their shares of the architecture's budget, so the figure is
       above the 2.2 ps target (note 37.5).
     - quad_error in the sign-off run of commit 537ffb6: 2.78 ps with CCM = 1 and 2.69 ps with CCM = 0, met.
       The quad split document. The budget's 2.2 ps is not met, and the buffers and vco are the blocks to
       resize next.
   * - RR-25
     - Blocks stop or miss at the crossings: the bias at ss, -40 C and 0.665 V, bias_pd_current at ff, 125 C and
       0.665 V, pump_hold, and the start-up at ff with R and C +20 %.
     - medium
     - The bias start-up pull-up's inner nodes carry their wire load, so the bias runs at ss, -40 C and 0.665 V
       (note 38.3). The boost, its ties and the VMID follower have an off state in PD, which brings the
       power-down current at ff, 125 C and 0.665 V from 2578 to 1900 nA (note 45). The start-up with R and C
       +20 % at ff, with R now moved, meets ring_startup at 8.469 ns in both modes (note 46.6). pump_hold is not
       mended: each hold level is a resistor fraction of a diode's gate voltage, which moves by about 25 mV
       between the two crossings (note 46.5).
     - Rows crossing_bias_slow_cold (22.50 ns) and crossing_bias_pd_current (1900 nA, ``signoff sim`` at ff,
       125 C and 0.665 V). make crossings on commit 005fed7 (note 46.8) and its table. pump_hold at 10.30 and
       16.78 mV is open, on the pending list.
   * - RR-26
     - The covering row of DR-4, the ring's clamped maximum against the divider's range, is not built and not
       listed.
     - low
     - Row ring_clamp_below_div2: f_clamp_ghz at most 28 GHz at every corner and mode. div2 divides right up to
       the divider bench's 38.37 GHz cap at every corner and mode, and the bar sits below it by the cap's
       sensitivity to the step (18 %) and the sweep's 15 % steps. div78 counts right up to 24 GHz at ss. Rows
       div78_clamp_ratio8 and div78_clamp_ratio7 clock div78 at 4.6 GHz, 11 % above half the highest clamp
       (8.287 GHz at ss, -40 C, 0.735 V with R and C -20 %).
     - The three rows at tt, ss and ff (``signoff sim`` on the cells of commit 2af31a4: f_clamp 6.81, 6.17 and
       7.26 GHz; div78 no wrong period at 4.6 GHz).
   * - RR-27
     - The logic's fb clock is timed at 500 MHz, below the ring's fastest state at ratio 7.
     - medium
     - fb is timed at 1535 ps, 10 % under 14 periods of the highest f_clamp over the corners and crossings
       (8.287 GHz from the ring bench at ss, -40 C, 0.735 V with R and C -20 %, CCM = 1).
     - The flow rows with that constraint (flow bench: setup 1.031 and 0.997 ns, hold 0.0633 and 0.0185 ns),
       and the planted layout fault, which now types the period as 1.535 and fails flow_setup_slow at
       -0.481 ns.
   * - RR-28
     - The pump bench fed ICTL from a fixed 21.4 uA, so its rows at ss and ff did not see that corner's pump
       currents.
     - low
     - The pump bench takes the ring's own ICTL at each corner: an operating point of the bias and vco in band 7
       with VI and VP at VMID sets the gate of the vco's own ICTL stack, and the post script fails if the copy
       is more than 0.5 % off the ring's current (note 38.1). ICTL reads 18.62, 23.24 and 30.08 uA at ss, tt and
       ff.
     - pump_mismatch, pump_mismatch_gear, pump_gear_square and pump_hold at tt, ss and ff in the sign-off run of
       commit 537ffb6 (at most 1.85 %, 6.89 %, 8.31 % and 8.99 mV), and the planted pump fault.
   * - RR-29
     - The resistors' spread is never crossed with the ring's range, because the crossings move only C on the
       ring and start-up decks.
     - high
     - The ring, start-up and temperature-hold decks name rscale and cscale and echo them, and make crossings
       moves R with C and fails a run whose echoed scales differ (note 46.1). A second reference core sets IBV
       with a degeneration that is part kit resistor and part triode stack, so that IBV follows R at about half
       its spread and falls with temperature against the ring's rise (note 45). On it band_low reads 3.935 GHz
       at ss, -40 C, 0.735 V with R and C -20 % (4.039 before) and band_high 5.141 GHz at ff, 125 C, 0.665 V
       with R and C +20 % (5.017 before).
     - Rows band_low_fast_crossing and band_high_slow_crossing. Still open: 29 and 27 of the quad bench's 30 seeds
       hold both targets at the two crossings on the cells before the second core (note 46.4), and at ss,
       125 C, 0.735 V with R and C -20 % no band reaches 4.2 GHz (4.279 GHz at VI = 0.2 V, note 46.8), on the
       pending list.

8. Review of the second reference core
======================================

The bias cell gained a second reference core that sets IBV alone, with a degeneration of part kit resistor and
part triode stack, so that IBV falls with temperature against the ring's rise and follows R at about half its
spread (design failure notes, section 45). The change was given to a reviewer who had no part in it, with the
specification, the plan with the changed bias row and rule 10, and the cell. The reviewer ran DC operating points
of a copy of the cell at the 24 crossings of process, temperature, supply and R, Vt-sensitivity, noise and
power-down points, and start-up cases with one core held off. The ring, pump and model were not run in the
review. Start-up showed no fault: with either core held off both kicks stay on, and with both running the start
node sits at 4 to 33 mV at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - At ss, 125 C, 0.735 V with R and C -20 % band 0 reads 4.279 GHz at VI = 0.2 V, so no band reaches
       4.2 GHz and ratio 7 can't be calibrated there. IBV falls 26 % from -40 to 125 C there, and the ring's
       own rise at a fixed current is larger at this supply. The crossings of the plan's section 10 are no longer
       the ring's ends, and ss, 125 C, 0.665 V with R +20 % holds the envelope's lowest IBV (142 uA).
     - high
     - Lower band 0's base current or reduce the slope, then re-centre the bands. Not made.
     - crossing_ring_fast_hot on the pending list, from the ring bench at that crossing (design failure notes,
       46.8). Open.
   * - BR-2
     - band_temperature_hold judged only at 0.665 V, while the high supply drifts more.
     - medium
     - None needed: the row runs at 0.665 and 0.735 V at every corner, and reads 12.82, 10.29 and 11.60 % at
       0.735 V at tt, ss and ff on the second core.
     - band_temperature_hold at both supplies (temperature-hold bench, design failure notes, 45).
   * - BR-3
     - IBV's rail copy into the filter (Nrr3 and Nrr4 of 8 fins, into Nsv1 and Nsv2) gives an estimated 3.5 %
       (1 sigma) at tt and 4.3 % at ff, 125 C, over rule 10's 3 % and 1 % a mirror. The core alone is at 1.3 to
       1.9 %. The first core's IBV path had the same branch.
     - medium
     - About ten times the fins in the copy, degeneration in both rail copies, or IBV from a diode in the Rref2
       branch. Not made.
     - band_reach_fail on the quad bench's 30 seeds at ss, which carry the bias's mismatch as well. bias_ibv_copy_matching
       on the pending list.
   * - BR-4
     - IBV rises 7.6 % from 0.665 to 0.735 V at tt and 11 % at ss, against 4.1 and 8.4 to 10.8 % from the first
       core, because the triode stack is gated at VDD and Nsv has 0.22 to 0.25 V across it.
     - medium
     - Gate the stack from a supply-independent level and give Nsv headroom. Not made.
     - bias_ibv_supply on the pending list, and the supply step outside CI.
   * - BR-5
     - The power-down current at ff and 125 C was judged at 0.665 V only, and the high supply leaks more.
     - medium
     - The row crossing_bias_pd_current runs at both supply ends.
     - crossing_bias_pd_current: 1900.2 nA at 0.665 V and 1960.6 nA at 0.735 V (``signoff sim`` bias at ff,
       125 C), against 2000 nA.
   * - BR-6
     - The bias cell draws 0.386 mW at tt against its 0.3 mW budget, and 0.549 mW at ff, -40 C, 0.735 V with R
       -20 %.
     - low
     - Run the second core's rail diode and amplifier branches lower, or restate the budget. Not made.
     - bias_power_budget on the pending list. The power rows are met.
   * - BR-7
     - The change's noise into the jitter budget was not split out. The rise of rj_ps at ss from 2.51 to 2.62 ps
       would put 0.75 ps on the bias if it all came from there.
     - low
     - None needed for the split: the model bench's split at ss with CCM = 1 puts rj_bias_ps at 0.610 ps on the
       second core against 0.619 ps before, and the rise is in the ring's share (1.387 to 1.592 ps). The bias
       share stays over its 0.5 ps as in FR-1.
     - rj_bias_ps on the model bench at ss (``signoff sim``, design failure notes, 45).
   * - BR-8
     - The triode stack is about 1.5 and 1.4 kOhm a device, not 3 kOhm each, and over the envelope the kit
       resistor carries 113 to 202 mV, under rule 10's 150 mV hot.
     - low
     - The cell's comments give the stack's resistance. The rule's voltage is not met, and the whole degeneration
       carries 0.22 to 0.33 V.
     - bias_ibv_resistor_voltage on the pending list.

9. Review of the quadrature repair
==================================

The larger buffers, div2 at twice its fins and the two swapped dummy buffers were given to a reviewer who had no
part in them, with the specification and the changed plan. The reviewer worked by hand and ran nothing. Its
findings and the runs that answer them are in the design failure notes (50.5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - QR-1
     - quad_error passed only on its own 30 seeds. Seeds 7001 to 7040 read 3.13 ps.
     - high
     - Buffer front ends at four times their fins, div2 at twice, two swapped dummy buffers.
     - quad_error_100_seeds over seeds 7001 to 7100.

.. ------------------------------------------------------------------------------------------------------------
.. supply_step.rst  Locked loop against a supply step, transistors and model
.. ------------------------------------------------------------------------------------------------------------

==========================
arkquadpll supply step, tt
==========================

This file is written by doc/plot_supply_step.py from make supply-step at commit d435da5. Its figures come from
one schematic run of the loop bench's lock deck and from the sampled model fed by the same bench's block runs.

1. Run
======

The whole transistor loop ran at tt (ratio 8, CCM = 1, band 7) with its reference placed on the feedback edges
after the divider's reset, so that it started in lock. After 10 reference cycles VDD was stepped up by 35 mV
(5 % of the supply) in 100 ps, 0.3 ns after a reference edge, and the run went on for 32 cycles. Between the
pump pulses of the next cycle the ring ran 11867 ppm faster than in the cycle before (1.63 GHz/V at 4.8 GHz).
With the bias settled at each supply (the preset deck at both supplies, VI held against VSS) the ring runs
-7710 ppm faster (-1.06 GHz/V). The sampled model takes one constant frequency step, so it was given the
settled one from lock, once with its measured VP path and VP range and once with VP held to VMID +- 0.1 V. Each
error is the feedback edge less the reference edge, taken from its mean over the 10 cycles before the step
(negative: feedback early), and the model's is taken from its own run without the step. The run took 1100
CPU-s, preset, probe and block runs included.

2. Results
==========

The peaks of the three runs are given in the table below.

.. list-table::
   :header-rows: 1

   * - run
     - peak error (ps)
     - at (ns after the step)
     - error 100 ns after the step (ps)
   * - transistor loop (schematic)
     - 124.8
     - 36.7
     - 80.8
   * - sampled model, measured VP path
     - 72.7
     - 26.7
     - 44.2
   * - sampled model, VP held to VMID +- 0.1 V
     - 78.7
     - 40.0
     - 40.5

The output clocks' phase excursion for this step is 125 ps on transistors, which is 108 degrees of the 2.4 GHz
clock. VP ran from -76 to 237 mV about VMID after the step. The model's peak is 0.58 times the transistors'
with its measured VP path and was 0.63 times with VP held within 0.1 V.

The edge error of every cycle from the step on is given in the table below.

.. list-table::
   :header-rows: 1

   * - cycle
     - time (ns)
     - transistors (ps)
     - model (ps)
     - model, VP within 0.1 V (ps)
   * - 0
     - 0.0
     - 0.5
     - 0.0
     - 0.0
   * - 1
     - 3.3
     - -38.9
     - 25.8
     - 25.8
   * - 2
     - 6.7
     - -28.5
     - 44.0
     - 43.9
   * - 3
     - 10.0
     - 4.6
     - 56.0
     - 55.5
   * - 4
     - 13.3
     - 40.5
     - 63.7
     - 62.5
   * - 5
     - 16.7
     - 70.9
     - 68.4
     - 66.5
   * - 6
     - 20.0
     - 92.9
     - 71.1
     - 69.9
   * - 7
     - 23.3
     - 107.3
     - 72.4
     - 72.7
   * - 8
     - 26.7
     - 116.1
     - 72.7
     - 75.0
   * - 9
     - 30.0
     - 121.5
     - 72.4
     - 76.7
   * - 10
     - 33.3
     - 124.1
     - 71.6
     - 77.9
   * - 11
     - 36.7
     - 124.8
     - 70.5
     - 78.5
   * - 12
     - 40.0
     - 124.4
     - 69.2
     - 78.7
   * - 13
     - 43.3
     - 123.2
     - 67.8
     - 78.2
   * - 14
     - 46.7
     - 121.1
     - 66.3
     - 77.3
   * - 15
     - 50.0
     - 118.4
     - 64.8
     - 75.8
   * - 16
     - 53.3
     - 115.7
     - 63.2
     - 73.9
   * - 17
     - 56.7
     - 113.0
     - 61.7
     - 71.4
   * - 18
     - 60.0
     - 110.3
     - 60.2
     - 68.5
   * - 19
     - 63.3
     - 107.7
     - 58.6
     - 65.2
   * - 20
     - 66.7
     - 105.0
     - 57.2
     - 61.5
   * - 21
     - 70.0
     - 102.2
     - 55.7
     - 57.5
   * - 22
     - 73.3
     - 99.5
     - 54.3
     - 53.8
   * - 23
     - 76.7
     - 96.7
     - 52.9
     - 50.9
   * - 24
     - 80.0
     - 93.8
     - 51.6
     - 48.6
   * - 25
     - 83.3
     - 91.2
     - 50.3
     - 46.8
   * - 26
     - 86.7
     - 88.9
     - 49.0
     - 45.2
   * - 27
     - 90.0
     - 86.7
     - 47.7
     - 43.9
   * - 28
     - 93.3
     - 84.9
     - 46.5
     - 42.7
   * - 29
     - 96.7
     - 82.8
     - 45.4
     - 41.5
   * - 30
     - 100.0
     - 80.8
     - 44.2
     - 40.5
   * - 31
     - 103.3
     - 79.1
     - 43.1
     - 39.5
   * - 32
     - 106.7
     - 77.2
     - 42.0
     - 38.6

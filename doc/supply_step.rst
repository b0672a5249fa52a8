.. ------------------------------------------------------------------------------------------------------------
.. supply_step.rst  Locked loop against a supply step, transistors and model
.. ------------------------------------------------------------------------------------------------------------

==========================
arkquadpll supply step, tt
==========================

This file is written by doc/plot_supply_step.py from make supply-step at commit 8d9f446 (rebased onto main as
2f3e25d). Its figures come from one schematic run of the loop bench's lock deck and from the sampled model fed
by the same bench's block runs.

1. Run
======

The whole transistor loop ran at tt (ratio 8, CCM = 1, band 11) with its reference placed on the feedback edges
after the divider's reset, so that it started in lock. After 10 reference cycles VDD was stepped up by 35 mV
(5 % of the supply) in 100 ps, 0.3 ns after a reference edge, and the run went on for 32 cycles. Between the
pump pulses of the next cycle the ring ran 41027 ppm faster than in the cycle before (5.63 GHz/V at 4.8 GHz).
With the bias settled at each supply (the preset deck at both supplies, VI held against VSS) the ring runs
19284 ppm faster (2.65 GHz/V). The sampled model takes one constant frequency step, so it was given the settled
one from lock, once with its measured VP path and VP range and once with VP held to VMID +- 0.1 V. Each error
is the feedback edge less the reference edge, taken from its mean over the 10 cycles before the step (negative:
feedback early), and the model's is taken from its own run without the step. The run took 2004 CPU-s, preset,
probe and block runs included.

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
     - -289.0
     - 26.7
     - -66.9
   * - sampled model, measured VP path
     - -241.9
     - 40.0
     - -119.1
   * - sampled model, VP held to VMID +- 0.1 V
     - -502.5
     - 60.0
     - -278.8

The output clocks' phase excursion for this step is 289 ps on transistors, which is 250 degrees of the 2.4 GHz
clock. VP ran from -354 to 4 mV about VMID after the step. The model's peak is 0.84 times the transistors' with
its measured VP path and was 1.74 times with VP held within 0.1 V.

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
     - 0.7
     - 0.0
     - 0.0
   * - 1
     - 3.3
     - -122.9
     - -63.1
     - -63.1
   * - 2
     - 6.7
     - -195.5
     - -110.4
     - -109.2
   * - 3
     - 10.0
     - -235.1
     - -145.2
     - -152.0
   * - 4
     - 13.3
     - -259.0
     - -171.5
     - -193.5
   * - 5
     - 16.7
     - -274.1
     - -191.9
     - -233.2
   * - 6
     - 20.0
     - -283.2
     - -207.4
     - -270.9
   * - 7
     - 23.3
     - -288.0
     - -219.1
     - -306.5
   * - 8
     - 26.7
     - -289.0
     - -227.4
     - -339.5
   * - 9
     - 30.0
     - -287.2
     - -233.6
     - -370.0
   * - 10
     - 33.3
     - -282.9
     - -238.1
     - -397.6
   * - 11
     - 36.7
     - -276.5
     - -240.9
     - -422.2
   * - 12
     - 40.0
     - -267.7
     - -241.9
     - -443.7
   * - 13
     - 43.3
     - -256.9
     - -241.2
     - -462.0
   * - 14
     - 46.7
     - -244.4
     - -238.9
     - -477.0
   * - 15
     - 50.0
     - -230.7
     - -234.9
     - -488.5
   * - 16
     - 53.3
     - -215.5
     - -229.4
     - -496.6
   * - 17
     - 56.7
     - -199.2
     - -222.3
     - -501.3
   * - 18
     - 60.0
     - -183.0
     - -213.8
     - -502.5
   * - 19
     - 63.3
     - -166.2
     - -204.9
     - -500.3
   * - 20
     - 66.7
     - -150.5
     - -195.9
     - -494.6
   * - 21
     - 70.0
     - -135.7
     - -186.9
     - -485.7
   * - 22
     - 73.3
     - -122.2
     - -178.1
     - -473.6
   * - 23
     - 76.7
     - -110.5
     - -169.4
     - -458.4
   * - 24
     - 80.0
     - -100.1
     - -161.1
     - -440.2
   * - 25
     - 83.3
     - -91.8
     - -153.1
     - -419.2
   * - 26
     - 86.7
     - -84.9
     - -145.4
     - -395.6
   * - 27
     - 90.0
     - -79.2
     - -138.2
     - -369.5
   * - 28
     - 93.3
     - -74.4
     - -131.4
     - -341.2
   * - 29
     - 96.7
     - -70.1
     - -125.0
     - -310.9
   * - 30
     - 100.0
     - -66.9
     - -119.1
     - -278.8
   * - 31
     - 103.3
     - -64.0
     - -113.5
     - -245.1
   * - 32
     - 106.7
     - -61.4
     - -108.5
     - -210.2

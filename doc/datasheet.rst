.. ----------------------------------------------------------------------------------------------------------
.. datasheet.rst  arkquadpll analog loop datasheet
.. ----------------------------------------------------------------------------------------------------------

===================================
arkquadpll quadrature PLL datasheet
===================================

1. Design
=========

arkquadpll multiplies a 300 MHz reference to 4.2 or 4.8 GHz in a four-stage pseudo-differential
current-starved ring and divides it by two in a source-coupled-logic latch pair, giving 0, 90, 180 and 270 degree
clocks at 2.1 or 2.4 GHz. The divide-by-2 has an inverted-clock-controlled PMOS stack across each latch output,
which conducts only while that latch senses and so shortens its output time constant. CCM = 0 turns the stacks
off and leaves a conventional SCL divider. A TSPC counter divides the I phase by 7 or 8 back to the PFD. The
proportional and integral pumps copy the ring's band current, (16 + code) units, so the loop gain does not follow
the band. They are not scaled by the division ratio, because the ring's gain already follows f_vco.

All figures in this datasheet come from schematics (no layout is drawn on this kit), with the kit's lvt models,
{cwire} = 0.15 fF on every local net, and the named run.

2. Ports
========

The top level, spice/arkquadpll.sp, has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - IP supply, 0.7 V +-5 %
   * - VDDS
     - supply
     - lane sampler supply
   * - REF
     - in
     - 300 MHz reference
   * - PD
     - in
     - power-down, high turns the bias off
   * - B0 to B3
     - in
     - band code, B3 the MSB
   * - MOD
     - in
     - 1 divides by 8 (2.4 GHz lanes), 0 by 7 (2.1 GHz lanes)
   * - CCM
     - in
     - 1 enables the clock-controlled output transistors of the divide-by-2
   * - HOLD0, HOLD1
     - in
     - 00 closed loop, 01 pumps stopped and VI at VMID, 10 and 11 VI at the bottom or top of its range
   * - GEAR
     - in
     - raises both pump currents for relock
   * - RSTB
     - in
     - divide-by-7/8 reset, active low
   * - DATAP, DATAN
     - in
     - lane data inputs of the samplers
   * - CK0, CK90, CK180, CK270
     - out
     - lane clocks, four samplers on each
   * - FB
     - out
     - divided feedback clock

3. Loop constants
=================

The filter values in spice/filter.sp were set from the ring's gains measured at tt and the pump currents at code
8, for a proportional gain of 0.3 a reference cycle, R_P C_P of half a reference period and an integral zero at
0.08 of crossover.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
     - Source
   * - Kvco_P
     - 1.59 GHz/V
     - benches/vco_dev.sp, code 8, VP at VMID +- 0.1 V
   * - Kvco_I
     - 4.9 GHz/V
     - benches/vco_dev.sp, code 8, VI from 0.2 V to vdd - 0.2 V
   * - Ip, Ii
     - 41.9 uA, 10.5 uA
     - benches/pump.sp, code 8
   * - R_P, C_P, C_I, C_M
     - 21.6 kohm, 77 fF, 5 pF, 10 pF
     - spice/filter.sp, scaled by rscale and cscale

4. Time step
============

The ring bench and the loop share a 2 ps maximum time step. In benches/vco_dev.sp at code 8 and VMID the ring
ran at 4.6573, 4.6606, 4.6614 and 4.6616 GHz at tt with 4, 2, 1 and 0.5 ps steps, and at 4.8954, 4.9016, 4.9031 and
4.9035 GHz at ss. A 2 ps step stays within 0.1 % of a step four times finer at both corners (0.022 % and 0.04 %),
and 4 ps does not at ss (0.16 %).

5. Results
==========

The table below gives the figures of the sign-off run of this release. All come from schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - lock_tt and lock
     - 10 ps
     - 5.48 ps
     - 10.51 ps
     - 20.19 ps
     - loop bench, CCM = 1, ratio 8
   * - power_loop
     - 26 mW
     - 0.98 mW
     -
     -
     - loop bench, IP supply, samplers apart
   * - band_low
     - 4.1 GHz max
     - 2.99 GHz
     - 3.09 GHz
     - 2.79 GHz
     - ring bench, both modes
   * - band_high
     - 4.9 GHz min
     - 6.22 GHz
     - 5.52 GHz
     - 6.57 GHz
     - ring bench, both modes
   * - band_overlap
     - 2 % min
     - 26.0 %
     - 15.6 %
     - 36.5 %
     - ring bench, both modes
   * - div_fmax_cc and div_fmax_fallback
     - 5.9 and 5.0 GHz min
     -
     - 8 GHz or more
     -
     - divider bench, sweep ends at 8 GHz

The loop bench found band 9 and VI = 0.346 V at tt. The ring's clamped maximum is 6.68 GHz at tt,
5.92 GHz at ss and 6.97 GHz at ff.

The lock transient of the tt run is drawn in doc/lock_tt.png by doc/plot_lock.py (``make lock-plot``) from the
edge errors that the loop bench writes. The bench took 2260 s of CPU at tt, 2174 s at ss and 2357 s at ff.

6. Open items
=============

Every row of the specification that is not met yet, and every part not built yet, is listed in signoff/pending
with its reason. CI prints that list after the sign-off run.

.. ----------------------------------------------------------------------------------------------------------
.. flow.rst  Control logic through the stock OpenROAD flow
.. ----------------------------------------------------------------------------------------------------------

==================================
arkquadpll control logic layout
==================================

1. Design
=========

The control logic (top module ``ctrl``, rtl/) is taken from RTL to GDS by the kit's stock
OpenROAD-flow-scripts for asap7. The design's own part is flow/config.mk, the constraints in
flow/constraint.sdc, and flow/corners.tcl, which writes one timing report for each corner and check at the end
of the flow. flow/flow.sh runs the flow in a fresh work folder (build/flow by default) with two cores, and
nothing of the flow's installation is copied or changed. Synthesis reads the SystemVerilog through read_slang.

The settings that differ from the platform's defaults are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNER
     - WC
     - synthesis maps against the slow Liberty, not the platform's default fast one
   * - CORNERS
     - slow fast
     - placement, tree and routing repair time both corners, slow with the WC and fast with the BC files
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - hold repair leaves room for the difference between the flow's last timing and a later sign-off
   * - CORE_UTILIZATION
     - 40 %
     - leaves room for the buffers that repair adds, and the routed core is 45 % full
   * - CORE_MARGIN
     - 2 um
     - room for the pins, which gives a die of 24.1 um on a side

2. Constraints
==============

Times in the SDC are in ps and loads in fF, the units of the kit's Liberty files. The clocks are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Notes
   * - clk_ref
     - clk_ref
     - 3333 ps (300 MHz)
     - the reference, with registers on both edges
   * - fb
     - fb
     - 1535 ps (651 MHz)
     - the feedback from div78, asynchronous to clk_ref

The fb period is 10 % under the ring's highest clamped maximum over 14, because the edge counter runs on fb
while the loop acquires from a railed VI and VP. That maximum is 8.287 GHz (592 MHz at fb), from the ring bench at
ss, -40 C, 0.735 V with R and C -20 % and CCM = 1, on the schematic of commit 2af31a4. The two clocks are declared
asynchronous. The fb domain meets the reference domain only through the two-flop
synchronisers and the count snapshot, which is static whenever the reference domain reads it (arkquadpll
control logic, section 1). Every clock carries 20 ps of uncertainty. A derate of 5 % applies early (0.95) and
late (1.05) to every cell and net delay, on clock and data paths alike. The register inputs and rst_n arrive,
and every output is required, at 20 % of the reference period, with a BUFx2 driving each input and 2 fF on each
output.

3. Results
==========

The figures below come from the flow bench (``signoff sim signoff/arkquadpll.toml flow``), which runs
flow/flow.sh and reads the final reports. Slack is the worst over setup and recovery checks, or over hold and
removal checks, after detailed routing with parasitics extracted by OpenRCX. The violation count is the
detailed router's, checked against its DRC report, and the derate is read back from the SDC that the flow
writes at its end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - setup slack
     - 1.031 ns
     - 0.997 ns
     - at least 0
   * - hold slack
     - 0.0633 ns
     - 0.0185 ns
     - at least 0
   * - detailed-routing violations
     - 0
     -
     - 0
   * - derate, early and late
     - 5 %
     -
     - at least 5 %

The bench's run with the 1535 ps fb period (``signoff sim signoff/arkquadpll.toml flow -j 2``) took 457 CPU-s and
5 minutes of wall time on two cores. On the flow of commit 1d42919, with fb at 2000 ps, the run took 372 CPU-s, of
which detailed routing took 221 CPU-s, and the router left 292, 24 and 14 violations after its first three passes and
none after the fourth. The routed netlist holds 184 registers, 930 gates and inverters, 105 buffers and
inverters of the clock trees and timing repair, 184 tie cells and 148 taps.

The routed layout is drawn in doc/flow_layout.png, which ``make flow`` writes from the final GDS through
flow/picture.py and KLayout's Python module. Metals M1 to M7 are drawn, each in its own colour, with the power
stripes of M5 (upright) and M6 (across) over the rows. The last ``make flow`` took 328 CPU-s and 226 s of wall
time and gave the same figures.

4. Layout fault
===============

The fault entry fault_layout patches a copy of the project so that the feedback clock's period is typed in ns
(1.535) in place of ps, a slip that the kit's units invite. The flow then runs to the end and repairs what it can
in the fb domain, and the row flow_setup_slow must fail. The bench run on a patched copy read -0.481 ns of setup
slack at the slow corner and -0.232 ns at the fast one, with hold, routing and derate still met, in 429 CPU-s
and 288 s of wall time.

5. Not run
==========

Neither the kit's DRC deck nor an LVS was run on the GDS, because the flow's ``make lvs`` fails as installed
and the logic is judged here by its flow rows alone. The routed netlist was not simulated.

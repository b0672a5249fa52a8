.. ----------------------------------------------------------------------------------------------------------
.. datasheet.rst  arkquadpll quadrature PLL datasheet
.. ----------------------------------------------------------------------------------------------------------

===================================
arkquadpll quadrature PLL datasheet
===================================

1. Design
=========

arkquadpll multiplies a 300 MHz reference to 4.2 or 4.8 GHz in a four-stage pseudo-differential
current-starved ring and divides it by two in a source-coupled-logic latch pair, giving 0, 90, 180 and 270 degree
clocks at 2.1 or 2.4 GHz for a four-lane quarter-rate receiver at 8.4 or 9.6 Gb/s. The divide-by-2 has an
inverted-clock-controlled PMOS stack across each latch output, which conducts only while that latch senses and
so shortens its output time constant. CCM = 0 turns the stacks off and leaves a conventional SCL divider. A TSPC
counter divides the I phase by 7 or 8 back to the PFD.

The ring's frequency follows its whole control current, the band current plus the currents of the VI and VP
transconductors. The vco cell copies 1/64 of that current out on ICTL, and the proportional and integral pumps
mirror ICTL (Ip = 64/36 ICTL, Ii = 8/36 ICTL), so the loop gain does not follow the band or the ratio. The VP
transconductor is a PMOS pair with one resistor between its sources, of the same kind as the filter's, so
gm_P R_P holds over corners. Above about VMID + 0.15 V, where the pair runs out of headroom, two NMOS devices in
series keep the frequency rising with VP. GEAR raises Ip by about 2 and Ii by about 4 for a ratio switch.

The ring's control diode and stage rails run at about 1 uA a fin, and its current sources are two-high stacks. The
fixed part of the band current flows through a resistor from the control node, so it rises with the supply and
offsets the ring's own fall of frequency with supply. The ring carries its own start-up, which senses the latched
state on every stage and kicks stages 1 and 2 apart. Its two output stages, from the last stage to CKP and CKN,
carry 8 and 16 fins with a cross-coupled pair of 1 fin a device, and the second stage drives div2's 52 fins of clock
gates. Each phase buffer is an NMOS pair of 16 fins a side with a PMOS mirror load and two
inverters, and div2 drives eight of them: buf0, buf90, buf180 and buf270, buffb for div78, and three dummies
(bufdum, bufdi and bufdq) with their inputs wired so that each of IP, IN, QP and QN carries two INP and two INN
gates. The bias sets about 40 uA a branch by a device's gate-source voltage across a resistor
(Rref) for IBP, IBD and IBB. A second core of the same form sets IBV, which sets every current of the ring, across
a resistor (Rref2) and a triode stack in series, so that IBV falls about 26 % from -40 to 125 C against the ring's
rise with temperature, and feeds it through one low-pass (Rfilt and Cfilt). From reset, and
from every PD fall, until the 32 bias cycles end, the logic's SETTLE output closes a bypass across Rfilt and
switches in a boost pair, so the band current has settled before the first count. The inner nodes of the bias start-
up's pull-up, sup1 and sup2, carry their wire load, while the bias cell's other stack midpoints carry none yet
(design failure notes, 38.6). Every device is drawn at l=21n. Longer current sources and mirrors are stacks of l=21n
devices, and MOS capacitors are single devices with more fins.

A control logic block in SystemVerilog (rtl/), clocked by the reference, powers the loop up, searches the band,
closes the loop, detects lock and switches the ratio. Its own datasheet is rtl/README.md.

All figures in this datasheet come from schematic simulations in ngspice on the kit's lvt models, with
{cwire} = 0.15 fF on every local net, or from the sampled loop model fed by those simulations. No layout is
drawn on this kit. Each table names its run.

2. Ports
========

The analog top level, spice/arkquadpll.sp, has the ports below. The control levels come from the logic.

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
     - power-down, high turns the bias and every block off
   * - SETTLE
     - in
     - high closes the bypass of the bias cell's IBV filter, from reset until the 32-cycle bias wait ends
   * - B0 to B3
     - in
     - band code, B3 the MSB
   * - MOD
     - in
     - 1 divides by 8 (2.4 GHz lanes), 0 by 7 (2.1 GHz lanes)
   * - CCM
     - in
     - 1 enables the clock-controlled output transistors of the divide-by-2
   * - HOLD1 HOLD0
     - in
     - 00 closed loop, 01 pumps stopped and VI at VMID, 10 VI at 0.2 V, 11 VI at vdd - 0.2 V. The logic's hold[1]
       drives HOLD1 and hold[0] drives HOLD0, so 01 (HOLD0 high alone) parks VI at VMID.
   * - GEAR
     - in
     - raises Ip by about 2 and Ii by about 4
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
     - divided feedback clock to the PFD and the logic

3. Registers
============

The logic's register map is given below. The reset values select CCM = 1 and ratio 8, and start-up begins when
reset is released.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - CTRL
     - 0 en, 1 ratio8, 2 ccm, 3 cal_start, 4 band_override, 5 auto_recal
     - 0x07
   * - 1
     - BAND_OVR
     - 3:0 band code used while band_override is set
     - 0x00
   * - 2
     - CODE7
     - 3:0 stored code for ratio 7, 7 valid
     - 0x00
   * - 3
     - CODE8
     - 3:0 stored code for ratio 8, 7 valid
     - 0x00
   * - 4
     - STATUS
     - 0 lock, 1 cal_done, 2 cal_fail, 3 lol (sticky, write 1 to clear), 7:4 band in use
     - 0x00
   * - 5
     - COUNT
     - fb edges in the last 64-cycle window
     - 0x00

4. Operation
============

4.1 Start-up and calibration
   After reset the logic lowers PD and holds SETTLE high for 32 reference cycles while the bias settles, which takes
   under 50 ns. With no valid stored code for the selected ratio, it searches the band with VI parked at VMID: four
   binary trials of 64-cycle counts, then the nearer of the final code and its upper neighbour. A search that ends
   on band 15 below the target, or band 0 above it, counts once more with VI at the far end of its range before
   cal_fail is set. The chosen code is stored for the ratio, and the loop is closed. Lock is declared after 8 exact
   windows. Section 8.2 gives the model's cold start.

4.2 Ratio switch
   Writing ratio8 while the loop is closed loads the other ratio's stored code with the loop kept closed,
   raises GEAR for 192 cycles and masks loss of lock for 400 ns. Section 8.2 gives the model's relock times.

4.3 Divider modes
   CCM = 1 is the normal mode. CCM = 0 turns off the clock-controlled transistors of div2 and leaves a
   conventional SCL divider. Every row is held in both modes except the whole transistor loop, which runs with
   CCM = 1.

4.4 Power-down
   PD high turns the bias off, which stops the ring, the pumps and div2. The bias draws under 2 uA from VDD in
   power-down at every corner (bias bench).

5. Loop constants
=================

The filter values were set for a proportional gain of 0.3 a reference cycle, R_P C_P of half a reference period and
an integral zero at 0.07 of crossover, from the ring's gains and the pumps' short-pulse gains at tt on the previous
release's ring. They are kept, because the ring's transconductors and its ICTL copy ratio scale together with its
control current, which leaves the loop's gains where they were. The model reads beta_p between 0.320 and
0.356 over every band, ratio, corner and mode. The ideal resistors and capacitors scale with the corner's
rscale and cscale. Outside the filter these are the VP degeneration (30 kOhm), the fixed band leg (500 Ohm), the
bias's Rref (7.75 kOhm), Rref2 (4 kOhm), Rfilt (100 kOhm), Cfilt (20 pF) and compensation capacitors (0.5 pF), and
the hold-level dividers.

The loop's constants are given in the table below. The VI hold levels come from the sign-off run of commit
537ffb6. The other measured figures come from the sign-off run of commit 042a723, on the earlier output stages
and with the pump bench on a fixed ICTL.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - R_P, C_P, C_I, C_M
     - 85 kohm, 19.6 fF, 2.5 pF, 10 pF
     - spice/filter.sp
   * - ICTL
     - 1/64 of the ring's control current, 23.3 uA at 4.8 GHz in band 7 (tt)
     - spice/vco.sp, ring bench
   * - Ip / ICTL, Ii / ICTL
     - 1.26 and 0.210 at tt, GEAR off, as charge per second of PFD error over 20 to 100 ps pulses
       (static currents 1.78 and 0.226, nominal 64/36 and 8/36)
     - model bench at tt (short pulses), pump bench (static currents)
   * - Kvco_P, Kvco_I at 4.8 GHz
     - 0.63 to 0.70 GHz/V over every band and 4.30 to 5.69 GHz/V over bands 0 to 13 (tt)
     - ring bench
   * - GEAR ratios Ip, Ii
     - 2.13 and 4.20 (tt), 1.95 and 3.95 (ss), 2.16 and 4.24 (ff)
     - pump bench
   * - VI hold levels
     - within 9.0 mV of 0.2 V and vdd - 0.2 V at every corner
     - pump bench

The static currents are the pump bench's Ip and Ii over its ICTL. The pump bench now takes the ring's own ICTL at
each corner. It finds the operating point of the bias and the vco in band 7 with VI and VP at VMID and holds the
gate of the vco's own ICTL stack at the ring's control voltage, which gives 18.62, 23.24 and 30.08 uA at ss, tt and
ff (design failure notes, 38.1). The sign-off run of commit 042a723 fed the bench a fixed 21.4 uA in its place.

6. Model
========

The model in model/ is a sampled loop that advances from event to event: reference edges, feedback edges when the
ring's counted phase reaches 2 N, and the PFD reset at the later edge plus the measured reset overlap. Between
events the pump currents are constant, so VP relaxes towards Ip R_P with R_P C_P, VI ramps at Ii / C_I, and the
ring's phase is the integral of f(band, VI) + Kvco_P u(VP - VMID) from the measured tables, where u is the ring's
measured response to VP from rail to rail (straight between the measured points, slope 1 about VMID). VP is limited
to the ends of the pump's range, measured with UP and then DN held on, and VI is clamped to its range. The divider
counts nothing above div2's measured maximum, and the pumps' mismatch and reset overlap enter the charge. Bandwidth
and peaking come from the linear transfer in z about each band's operating point,
H(z) = beta_p (1 - a) / (1 - a z^-1) + beta_i / (1 - z^-1), with a = exp(-Tref / R_P C_P).

The model bench measures every block at the corner and mode under test (ring tables for all 16 bands from one run
that steps the band code, the pumps' charge against PFD error for each gear with its value at zero error, PFD
overlap, div2's range at the ring's clamped maximum, block powers, filter values read from the netlist) and runs the
model. Each ring window starts 0.3 ns after its VI, VP or band step, the time the ring takes to follow a step within
0.1 % (design failure notes, 28.1). The pump's charge is fitted over pulses of 20, 50 and 100 ps of each sign
through the real PFD, because a short pulse carries only about 0.7 of the static proportional current's charge
(design failure notes, 12.12). The loop bench compares the model with the transistor loop on the same 50 ps start
and initial frequency offset, the offset read with VP taken back to VMID, and the two agree within the step_agree
row at every corner (section 8). For that step the loop bench measures the ring in its preset band alone, with the
pumps, the detector and the filter.

At ss the model bench also estimates random jitter and the reference spur. Random jitter is an estimate from
simulated sensitivities and device noise, not a noise simulation: the ring's delay per unit charge comes from
32 small charge kicks in one transient at 100 steps a cycle, the ring's device noise from .noise at 16 bias
points of its cycle, and the bias, pump, PFD and phase buffer from their own .noise runs. Each source goes
through the model's sampled loop transfers and is integrated from 1 to 150 MHz at the 2.4 GHz outputs. div2,
the ring's clock buffers and the feedback path are left out, and the reference, for which the specification
gives no figure, is taken as a flat -150 dBc/Hz at 300 MHz. The spur comes from the pumps' locked current
(mismatch over VI's range, the reset overlap and the leakage at 125 C) and the ring's gains. Switching charge
injection is not in the locked waveform. ``make noise-plot`` draws the phase noise by source
(doc/noise_ss_cc.png) from the last ``make model CORNER=ss MODE=cc``.

7. Time step and solver
=======================

The ring's output stages switch CKP and CKN in about 2.7 ps (20 to 80 %) at ff, 3.4 ps at tt and 4.7 ps at ss, and
a 3 ps step stopped the ring, temperature-hold and loop decks on their first clock edges with "Timestep too small"
(design failure notes, 35.2 and 36.1). The ring and temperature-hold benches therefore take 2 ps at every supply.
Against the same deck at 1 ps, on bands 0, 8 and 15 at the five VI levels with CCM = 1, the ring bench at 2 ps read
within 0.017 % at tt, 0.025 % at ss and 0.033 % at ff, and within 0.022 % at three crossings at 0.665 V (35.3).
The check was not run at 0.735 V away from ff.

The loop bench's preset decks run on KLU with gear integration at 2 ps at every corner. Against the default solver
with the trapezoidal rule at 1 ps, the preset deck at each corner's band and VI read -0.033 % at tt, -0.067 % at ss
and -0.014 % at ff over 32 ring periods (36.5). The loop trims VI on its own deck at its own step, so the bar is
0.1 % (12.10). The probes and the lock run take KLU with the trapezoidal rule at 1 ps, the step of that check. On
the fixed 2 ps step the lock run stopped at the end of a reference edge, at ss with the trapezoidal rule and at ff
with gear (36.4 and 36.6). A charge tolerance (CHGTOL) of 1e-17 C in place of ngspice's 1e-14 C carried both
through, but moved the lock's start by up to 6.9 ps against a 1 ps run and cost about 1.9 times the fixed step a
nanosecond, so it was not taken (41). Where a loop deck still stops, the bench runs its decks again from the preset
with gear at 2 ps and prints the method it ended on as loop_method, 0 for the trapezoidal rule at 1 ps and 1 for
gear at 2 ps. A stop with both fails the bench.

The model bench's ring and power runs keep 3 ps at 0.72 V and below and 2 ps above, with the trapezoidal rule.
That step was checked against 1 ps on the previous release's ring, where 3 ps read within 0.087 % (12.10), and
has no convergence check on this release's output stages (36.6). At ff its ring run at 3 ps stopped 0.16 ns in, so
the 2 ps above 0.72 V stays (39.3). The model bench's impulse-sensitivity run takes 100 steps a cycle in place of
200, which moved rj_ps at ss with CCM = 1 from 2.502 to 2.515 ps in a single run (39.3). The start-up bench keeps
3 ps at 0.72 V and below and 2 ps above. The quad bench stays at 2 ps, because on four seeds 3 ps moved a spacing
by up to 0.21 ps against 1 ps, over the 0.03 ps bar. At 2 ps one of those seeds moved by up to 0.10 ps as well,
and the cause was not looked into (37.2).

The start-up, pump, buffer, preset, model pump, loop and quad decks use KLU, which gives the same edges within
0.3 ps at about three quarters of the run time. The ring and temperature-hold benches, the model's ring and power
decks and the bias, settle, pfd, divider and div78 decks keep the default solver, because KLU lost operating points
in several of them (design failure notes, 15.1, 15.2 and 25.7). The ring bench holds SETTLE high, so IBV sits at
its diode.

Every deck that does not judge start-up starts from one preset (arkquadpll architecture, section 2, rule 7). The
ring starts in a state of its running cycle, with stage 1 carrying the running edge, div2's slave starts with QP
high and QN low, and the start-up's latch detector starts low. These decks are the ring, temperature-hold,
preset, loop and quad decks and the model bench's ring, power and impulse-sensitivity decks (design failure notes,
35 to 37 and 39). From the DC operating point alone the ring sits at its metastable point with CKP and CKN both
low and div2 exactly symmetric, so the solver starts from a saddle (37.1). The divider and buffer benches, which
drive div2 from a pulse, preset its master and its slave in the same state, because a slave preset alone follows
the symmetric master until the first clock edge (35.7). The start-up bench keeps no preset, since its row judges
the ring's own start from a supply ramp and from PD.

The operating point still hangs on numerical detail in the bias core (design failure notes, 25.7). In the model,
loop and quad benches a run whose operating point fails is run again on the default solver in place of KLU and then
with shunts ten and three times weaker, and says so (29.4). The quad bench has no fallbacks of its own any more and
prints the number of seeds that needed this ladder as op_fallback_seeds. The model's power deck at ff failed its
operating point at 1e8 and 1e9 shunts until it stopped asking for spice3's gmin stepping (``gminsteps=50``), whose
first step sits fifty decades above gmin, and now finds it at 1e8 by ngspice's dynamic gmin stepping (44).

8. Results
==========

The tables of sections 8.1 to 8.4, 8.7 and 8.10 give the figures of the sign-off run of commit 6907e0b (``make
test`` in a clean clone with an empty HOME), on this release's cells: the bias's second reference core, and the
buffers, div2 and dummy buffers of the quadrature repair (section 9). That run met every row it judged and caught
the four planted faults, and the README's results table gives its figures for every row. Each figure is on schematics or through the model as its
row's run says, with the preset, steps and solvers of section 7. Where a row is held in both divider modes the worse is given. Where
the text gives a figure from another run, it names that run, and a figure from a single bench run names the design
failure note that records it.

8.1 Loop on transistors
   The loop bench finds its own band and VI at each corner and holds the divider in reset for 5 ns while the
   ring runs from the preset of section 7. It then places the reference 50 ps against the first feedback edges
   and runs 50 reference cycles with CCM = 1 at ratio 8. The model is then run from the same start and the
   run's own frequency offset, measured over the last 1.5 ns of the reset hold and taken back to VP at VMID
   through Kvco_P. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - lock_tt, lock (last 20 cycles)
     - 10 ps
     - 5.72 ps
     - 2.17 ps
     - 7.50 ps
   * - lock_count (first ten cycles)
     - 0
     - 0
     - 0
     - 0
   * - lock_sign (first ten cycles)
     - 50 % min
     - 92.3 %
     - 99.6 %
     - 81.0 %
   * - step_agree
     - 20 %
     - 7.00 %
     - 2.65 %
     - 9.40 %
   * - power_loop (samplers apart)
     - 26 mW
     - 4.31 mW
     -
     -
   * - preset band and VI
     -
     - 7, 0.3546 V
     - 13, 0.3250 V
     - 5, 0.3597 V
   * - frequency offset at the start
     -
     - +37 ppm
     - +4 ppm
     - +8 ppm
   * - integration method (loop_method)
     -
     - trapezoidal, 1 ps (0)
     - trapezoidal, 1 ps (0)
     - trapezoidal, 1 ps (0)
   * - bench CPU time
     -
     - 5309 s
     - 5202 s
     - 5537 s

The bench ran through at every corner on its first setting, with no stop, and its lock runs took 82 minutes of
wall time, the longest path of the sign-off (section 8.6). In the sign-off run of commit 537ffb6,
on the fixed 2 ps step, the lock run at ff stopped with gear at the end of a reference edge at 110.741 ns and ran
again with the trapezoidal rule, and that run read 5.64, 2.82 and 7.97 ps (section 7, design failure notes, 36.6
and 41.6). The loop draws 4.31 mW at tt, against 3.17 mW in the sign-off run of commit 36f820f, before the
buffers' larger front ends, div2 at twice its fins and the two dummy buffers (design failure notes, 50). That run
gave 3.09 mW with the first reference core alone (commit a4a7689), so the second core adds about 0.08 mW. The lock transient at tt (doc/lock_tt.png)
and the model against the transistors on the same start (doc/step_tt.png) are drawn from the sign-off run of
commit 042a723, on the earlier output stages, and were not drawn again.

8.2 Model
   The model bench measures every block at the corner and mode and runs the model (section 6), with GEAR held
   for 192 cycles. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - bw_min
     - 14 MHz min
     - 20.50 MHz
     - 20.82 MHz
     - 21.28 MHz
   * - bw_max
     - 28 MHz max
     - 23.39 MHz
     - 24.72 MHz
     - 22.91 MHz
   * - peaking
     - 1.5 dB max
     - 0.52 dB
     - 0.27 dB
     - 0.91 dB
   * - relock
     - 400 ns
     - 143.3 ns
     - 263.3 ns
     - 90.0 ns
   * - power (samplers included)
     - 26 mW
     - 4.34 mW
     -
     -
   * - cold_start (stretch)
     - 2.5 us
     - 1.77 us
     - 2.28 us
     - 2.27 us
   * - jitter, 1 to 150 MHz (estimate, stretch 3.5 ps)
     - 4 ps
     -
     - 2.60 ps
     -
   * - spur
     - -35 dBc
     -
     - -73.3 dBc
     -

In the sign-off run of commit 6907e0b the blocks at tt with CCM = 1 drew 2.105 mW (vco), 1.105 mW (eight
buffers), 0.547 mW (div2), 0.387 mW (bias), 0.166 mW (pump), 0.022 mW (sixteen samplers), 0.003 mW (div78) and
0.002 mW (pfd), 4.337 mW in all against the architecture's 6 mW target. The buffers and div2 drew 0.242 and
0.281 mW in the sign-off run of commit 042a723, before the quadrature repair. The model bench took 847 to 1102 s
of CPU a corner and mode with every core busy.

At ss the error after a ratio switch decays on GEAR's slow pole, about 110 ns, once the proportional path has
taken up the frequency step. GEAR is therefore held for 192 cycles, so it ends after the error has settled (design
failure notes, 29.1). Relock at ss reads 263.3 ns, within the 400 ns limit but over the architecture's 250 ns
target.

Random jitter is an estimate from simulated sensitivities and device noise. At ss it reads 2.59 ps with CCM = 1 and 2.60 ps with CCM = 0,
against 13.92 ps on the previous release's cells. This run gives no split by source. The table below gives the
split at ss with CCM = 1 from the model bench log of the sign-off run of commit 042a723, on the earlier output
stages, where the total read 2.49 ps, against the shares of the jitter budget in the architecture (arkquadpll
architecture, section 5).

.. list-table::
   :header-rows: 1

   * - Source
     - rms (ps)
     - Share of the power
     - Budget (ps)
   * - vco control mirrors
     - 1.83
     - 54.5 %
     - 1.2
   * - ring stages
     - 1.42
     - 32.8 %
     - 1.5
   * - pump
     - 0.57
     - 5.2 %
     - 0.6, with the PFD and the filter
   * - bias, through its filter
     - 0.59
     - 5.6 %
     - 0.5
   * - filter
     - 0.31
     - 1.6 %
     - with the pump
   * - reference, -150 dBc/Hz assumed
     - 0.13
     - 0.3 %
     - 0.3
   * - PFD
     - 0.03
     - under 0.1 %
     - with the pump
   * - phase buffer
     - 0.02
     - under 0.1 %
     - 0.5, with div2
   * - total
     - 2.49
     - 100 %
     - 2.5 target, 4 limit

In that run the control mirrors and the bias are over their shares, and the pump, PFD and filter together give
0.65 ps against 0.6 ps. A single model bench run on this release's output stages, at 100 steps a cycle, read
1.885 ps for the control mirrors and 0.619 ps for the bias (design failure notes, 39.3). On the previous release
the bias cell gave 84.6 % of the power. div2, the ring's clock buffers and the feedback path are not in the
estimate (section 6). doc/noise_ss_cc.png draws the phase noise by source at ss with CCM = 1 from the sign-off run
of commit 042a723, on the earlier output stages. The spur comes from the pumps' locked mismatch, their leakage at
125 C and the reset overlap.

8.3 Oscillator and divider
   The ring bench runs one transient a band, VI stepped through five levels from 0.2 V to vdd - 0.2 V and then
   VP stepped by 0.1 V, with div2 and its buffers' input gates as load and SETTLE held high, from the preset at
   2 ps (section 7). The start-up bench
   ramps the supply in 1 ns, or drops PD, in bands 0, 7, 8 and 15 at three VI levels, with no initial
   condition, and ends each case at the first pause that finds the fifth rise (design failure notes, 29.6). The
   table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - band_low
     - 4.1 GHz max
     - 3.32 GHz
     - 3.32 GHz
     - 3.34 GHz
   * - band_high
     - 4.9 GHz min
     - 6.35 GHz
     - 5.46 GHz
     - 7.05 GHz
   * - band_overlap
     - 2 % min
     - 27.5 %
     - 18.8 %
     - 34.4 %
   * - ring_kvco_i (own row)
     - 2.7 GHz/V min
     - 4.24 GHz/V
     - 3.30 GHz/V
     - 4.22 GHz/V
   * - ring_startup (own row)
     - 20 ns
     - 7.14 ns
     - 10.45 ns
     - 5.20 ns
   * - div_fmax_cc
     - 5.9 GHz min
     -
     - 38.4 GHz
     -
   * - div_fmax_fallback
     - 5.0 GHz min
     -
     - 38.4 GHz
     -

The ring starts later than the previous ring (2.05 ns at worst), because its currents now wait for the bias to start
(design failure notes, 20.12). div2 reaches 38.4 GHz in both modes, the top of the divider bench's sweep, where
the fallback mode read 28.1 GHz on the earlier output stages (design failure notes, 35.7). The ring bench took 438
to 703 s of CPU a run and the start-up bench 482 to 632 s, with every core busy.

The ring bench also prints the ring's supply sensitivity near 4.8 GHz, with VI held against VSS, which is not a
row. In the sign-off run of commit 042a723, on the earlier output stages, it read -0.51 GHz/V at tt, +0.70 GHz/V
at ss and -1.02 GHz/V at ff (schematic, CCM = 1), against 3.10, 5.16 and 0.85 GHz/V on the previous release's
ring. Single runs on this release's output stages read -0.453, +0.721 and -0.983 GHz/V (design failure notes,
35.4). The fixed part of the band current rises with the supply and cancels most of the ring's
own fall of frequency with supply (design failure notes, 25.4). At ss, 5 mV of supply ripple therefore shifts the
ring by about 3.5 MHz. The ripple's phase response through the loop was not recomputed on these cells, and
section 8.8 gives the response to a supply step on transistors. Supply ripple is deterministic and is not part of
rj_ps.

8.4 Block benches
   Each block bench drives its block from a copy of its real driver and loads it with its real next stage. The
   bars are the project's own, taken from the block budgets with margin, and the configuration gives the origin
   of each beside its row. The pump bench takes the ring's own ICTL at each corner (section 5), and the buffer
   bench starts div2's master and slave from the preset (section 7). The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - pump_mismatch, gear off (VI 0.2 V to vdd - 0.2 V)
     - 10 %
     - 1.12 %
     - 1.80 %
     - 1.09 %
   * - pump_mismatch_gear
     - 10 %
     - 1.99 %
     - 6.35 %
     - 1.23 %
   * - pump_gear_square (Ii gear ratio against the square of Ip's)
     - 10 %
     - 7.0 %
     - 0.6 %
     - 8.3 %
   * - pump_hold (VI hold levels)
     - 10 mV
     - 1.9 mV
     - 9.0 mV
     - 5.7 mV
   * - bias_settle
     - 50 ns
     - 17.63 ns
     - 33.50 ns
     - 9.23 ns
   * - bias_pd_current
     - 2 uA
     - 82 nA
     - 1145 nA
     - 45 nA
   * - bias_vmid (from the middle of VI's range)
     - +-10 mV
     - -2.36 mV
     - -3.81 mV
     - -1.09 mV
   * - bias_band_settle (band current at the first count, from its final value)
     - 0.5 %
     - 0.088 %
     - 0.115 %
     - 0.135 %
   * - pfd_reset
     - 40 to 80 ps
     - 55.6 ps
     - 76.0 ps
     - 42.1 ps
   * - pfd_gain_late, pfd_gain_early
     - 0.9 to 1.1
     - 1.02, 1.03
     - 1.01, 1.01
     - 1.00, 1.00
   * - pfd_skew
     - 4 ps
     - 0.47 ps
     - 1.43 ps
     - 0.35 ps
   * - div78_ratio8, div78_ratio7, div78_switch (3 GHz input)
     - 0 slips
     - 0
     - 0
     - 0
   * - div78_clamp_ratio8, div78_clamp_ratio7 (4.6 GHz input, above half the ring's highest clamp)
     - 0 slips
     - 0
     - 0
     - 0
   * - buffer_duty_min, buffer_duty_max
     - 45 to 55 %
     - 49.931 to 49.943 %
     - 49.807 to 49.818 %
     - 50.147 to 50.161 %

Drawing every pump and PFD device at l=21n raised pump_hold at ss from 8.08 to 8.99 mV against its 10 mV limit
(design failure notes, 31.3 and 31.4). Of the bias's power-down current at ss, 0.79 uA is the boost source's
leakage. With GEAR on and VP 0.1 V off VMID, the proportional pump's up and down currents differ by up to 31 % at
ss. That point is printed by the pump bench and not judged, because the loop holds VP near VMID.

On the fixed 21.4 uA ICTL of the sign-off run of commit 042a723 the pump bench had read pump_mismatch_gear 8.52 %
and pump_gear_square 3.6 % at ss, with pump_hold the same (design failure notes, 38.1). The bias bench's figures
are those with sup1 and sup2 carrying their wire load (38.3).

8.5 Logic
   The cocotb bench on Icarus ran 17 cases against the model's plant with the parameter sets of tt, ss and ff
   from the model bench on these cells with CCM = 1 (tests/cases/plant_*.json, written by ``make
   plant-cases``). None failed, the unreachable target was flagged, and no output bit was unknown after reset.
   These cells' bands step 1.9 to 2.6 % at tt, too little for a target between two bands to leave the nearer
   band certain after two counts, so the upper between-bands case keeps the previous release's tt set (design
   failure notes, 29.7). The cases are listed in rtl/README.md.
   The logic goes through the kit's OpenROAD flow at its slow and fast Liberty corners with a 5 % derate (flow
   bench, fb timed at 1535 ps from the ring's clamp). Setup slack after routing is 1.031 ns at the slow corner
   and 0.997 ns at the fast one, hold slack 0.063 and 0.019 ns, with no routing violation. The control logic layout document gives the flow, and
   doc/flow_layout.png the routed logic.

8.6 Sign-off cost
   The sign-off run of commit 6907e0b took 116 minutes of wall time on this 8-core machine, 101 for the spec rows
   and 15 for the planted faults, against CI's limit of 120 minutes. Its benches printed about 745 CPU-minutes,
   every core busy for most of the run, over the architecture's 200, so the budget stays on the pending list
   (signoff_cpu_budget). The three transistor loop runs took 5309, 5202 and 5537 CPU-s at tt, ss and ff with
   their probes and lock runs at 1 ps. Their lock runs started 19 minutes in and ended 101 minutes in, and set the
   run's length. The quad bench took 3899 and 3881 CPU-s a mode for its 100 seeds, the model bench 847 to 1102
   CPU-s a run, the ring bench 438 to 703 CPU-s a run and the planted fault on the jitter row two model bench
   runs of 870 and 881 CPU-s, the last 15 minutes of the run. The temperature-hold run at tt and 0.665 V of
   commit 36f820f took 254 CPU-s on this machine on its own, against 150.2 when that release was signed off in 70
   minutes and 439 CPU-minutes, so this machine ran at about 0.6 of that speed (design failure notes, 50.9). The
   quad bench runs its seeds two at a time: with one at a time the sign-off ran longer (design failure notes,
   50.9). The design failure notes, sections 43 and 48, give the earlier runs by bench and the three attempts
   at the budget.

   The sign-off run of commit 537ffb6, with the loop on the fixed 2 ps step and the fault on bw_max, took 106
   minutes and 461 CPU-minutes, and the run of commit 042a723, on the earlier output stages, 49 minutes and 262
   CPU-minutes. The previous release took 25 minutes and 133 CPU-minutes on this machine (commit 46520e1), and the
   last release 140 CPU-minutes on a machine of about this speed. The steps of section 7 raise the cost. The ring,
   temperature-hold and preset decks take 2 ps at every corner and the loop's probes and lock run 1 ps. In single
   runs the ring bench at 2 ps took about a quarter more CPU time than at 3 ps at tt and ss (design failure
   notes, 35.4).

8.7 Quadrature
   The quad bench runs the bias, the ring, div2, the eight buffers on div2 and the sixteen samplers at ss in both
   modes over seeds 7001 to 7100, with a delvtrand of 15 mV over the root of the fin count on every device
   instance. Each instance draws its offsets from its own random stream, keyed by the seed and its name, so a
   change to one cell redraws no other. For each of the first 30 seeds the ring is read only in the bands that
   the architecture's band search asks for and in those that the reach verdicts need. Each later seed's ring is
   read first in the band that most of the first 30 chose, and the search runs only where that band misses
   4.8 GHz with VI inside its range. VI is set for 4.8 GHz in the chosen band, and one run of the chain gives the
   four spacings from 0.5 ns after the ring's third full swing (schematic, 2 ps step). The ring scans and the
   quad runs start from the preset of section 7. quad_error and band_reach_fail take the first 30 seeds, and
   quad_error_100_seeds takes all 100. The bench runs two seeds at a time, each on its own ngspice run and
   folder, and prints op_fallback_seeds, the number of seeds whose operating
   point needed the shared ladder of section 7.

   In the sign-off run of commit 6907e0b quad_error read 2.181 ps with CCM = 1 and 2.168 ps with CCM = 0 over
   the first 30 seeds, and quad_error_100_seeds 1.999 and 1.953 ps over all 100, each on the 270-0 spacing
   (schematic, ss). band_reach_fail read 0 in both modes. All 70 later seeds held 4.8 GHz in band 13, the band
   that most of the first 30 chose, and the outputs ran at 2.387 to 2.428 GHz. Seeds 7064 and 7077 with CCM = 1
   found their quad run's operating point on the default solver in place of KLU (op_fallback_seeds 2, and 0 with
   CCM = 0). The bench took 3899 and 3881 CPU-s. The table below gives each spacing's mean and sigma over the 100
   seeds.

.. list-table::
   :header-rows: 1

   * - Spacing
     - CCM = 1 mean, sigma
     - CCM = 0 mean, sigma
   * - 0-90
     - +0.040, 0.540 ps
     - +0.037, 0.535 ps
   * - 90-180
     - -0.056, 0.581 ps
     - -0.049, 0.569 ps
   * - 180-270
     - +0.058, 0.635 ps
     - +0.054, 0.619 ps
   * - 270-0
     - -0.042, 0.652 ps
     - -0.041, 0.637 ps

The means lie within 0.06 ps of zero, so the rows are set by the spread from seed to seed. No split by block
has been run on these cells. Quadrature split by block (doc/quad_split.rst) holds the split of the cells before
them, whose buffers and vco were over their shares of the architecture's budget.

8.8 Supply step
   ``make supply-step`` (outside CI) runs the locked transistor loop at tt on commit d435da5 (band 7, ratio 8,
   CCM = 1) and steps VDD up by 35 mV, 5 % of the supply, in 100 ps. In the cycle after the step the ring runs
   1.19 % fast. With the bias settled at the new supply and VI held against VSS it runs 0.77 % slow (preset deck).
   The feedback edge runs up to 124.8 ps late 36.7 ns after the step (108 degrees of the 2.4 GHz clock) and is
   80.8 ps late 100 ns after it, with VP between 76 mV below and 237 mV above VMID (schematic, arkquadpll supply
   step, tt, and doc/supply_step_tt.png). The model with its measured VP path, given the settled frequency step,
   peaks at 72.7 ps, 0.58 of the transistors' peak. The previous release's ring ran up to 289 ps early for the same
   step. This run is on the earlier output stages and on the pump and PFD before they were drawn at l=21n, and was
   not run again on this release's cells.

8.9 Crossings
   ``make crossings`` runs every block bench once, outside CI, at the crossings of the corners: ss at -40 C (slow
   and cold), ff at 125 C and 0.665 V (fast and hot at low supply), ss and ff with R and C at the opposite
   extreme to the transistors, and the two four-way crossings of the design review's RR-29 (ss, -40 C, 0.735 V
   with R and C -20 %, and ff, 125 C, 0.665 V with R and C +20 %). The ring, start-up and temperature-hold decks
   name rscale and cscale and echo them, and the script fails a run whose echoed scales differ from its
   crossing's, so R now moves with C (design failure notes, 46.1). The table below comes from the run on commit
   005fed7 (schematic, three signoff sim runs at a time, 56 minutes), before the second reference core.

   With R moved, the ring's range follows the reference current. At ss with R and C -20 % (125 C, 0.665 V) band 0
   read 4.404 GHz at VI = 0.2 V, so no band held 4.2 GHz, and at ff with R and C +20 % (-40 C, 0.735 V) band 0
   ran at about 2.3 GHz, below the 2.5 GHz that the ring bench's windows hold. pump_hold missed at both
   temperature crossings and bias_pd_current at ff, 125 C and 0.665 V (2577.6 nA). The start-up bench met
   ring_startup at every crossing (5.28 to 10.17 ns), and the bias at slow-cold met its rows (design failure
   notes, 46.6 to 46.8).

   Three crossings are rows of the sign-off. band_low_fast_crossing and band_high_slow_crossing hold the ring's
   range at the two four-way crossings, and crossing_bias_slow_cold and crossing_bias_pd_current hold the bias at
   slow-cold and at ff and 125 C. On the second reference core (design failure notes, 45) band_low reads 3.935 GHz
   at the first four-way crossing and band_high 5.141 GHz at the second, against 4.039 and 5.017 GHz before, and
   the power-down current at ff and 125 C reads 1900.2 nA at 0.665 V and 1960.6 nA at 0.735 V (single signoff sim
   runs). Those two crossings are not the ring's ends. On the second core band 0 reads 4.279 GHz at VI = 0.2 V at
   ss, 125 C, 0.735 V with R and C -20 %, so no band reaches 4.2 GHz there, and band_high reads 5.329 GHz at ff,
   -40 C, 0.665 V with R and C +20 %.

   The quad bench's ring scan stops at both four-way crossings at its 4 ps step. Run outside signoff at 2 ps on
   the cells before the second core, 29 of its 30 seeds hold both targets with VI inside its range at the first
   four-way crossing and 27 at the second (design failure notes, 46.3 and 46.4). pump_hold reads 10.30 mV at
   slow-cold and 16.78 mV at ff, 125 C and 0.665 V, because each hold level is a resistor fraction of a diode's
   gate voltage, which moves by about 25 mV between the two (46.5).

.. include:: crossings_table.rst

8.10 Temperature hold
   The temphold bench runs the bias, the ring and div2 with its buffer gate loads at -40 and 125 C on each corner's
   models, at 0.665 and 0.735 V with CCM = 1, from the preset at 2 ps (section 7). At each end it reads all 16 bands
   with VI at VMID, finds every code that the band search can store for 4.2 and 4.8 GHz, and runs those codes at the
   other end with VI at 0.2 V and at vdd - 0.2 V. band_temperature_hold is the least margin of the target inside the
   held band's reach, in % of the target, and crossing_slow_cold is band 15 at VI = vdd - 0.2 V at ss, -40 C and
   0.665 V. The table below gives the figures of the sign-off run of commit 6907e0b, with the bench's CPU time
   for each run, taken with every core busy.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - band_temperature_hold (0 % min)
     - CPU
   * - tt, 0.665 V
     - 4.83 %
     - 273 to 381 s
   * - tt, 0.735 V
     - 12.82 %
     - 273 to 381 s
   * - ss, 0.665 V
     - 5.41 %
     - 273 to 381 s
   * - ss, 0.735 V
     - 10.29 %
     - 273 to 381 s
   * - ff, 0.665 V
     - 4.22 %
     - 273 to 381 s
   * - ff, 0.735 V
     - 11.60 %
     - 273 to 381 s

crossing_slow_cold, band 15 at VI = vdd - 0.2 V at ss, -40 C and 0.665 V, is met with 5.646 GHz (limit 4.9 GHz),
where the previous release's ring reached 4.777 GHz.

At 0.665 V a band that holds 4.2 GHz at -40 C runs faster at 125 C, while VI reaches only 10 to 12 % below VMID.
With IBV from the first reference core the margin read 0.79 % at tt, 1.35 % at ss and -0.83 % at ff. IBV now
comes from a second core whose degeneration is a kit resistor and a triode stack in series, and the stack's
resistance rises hot, so IBV falls about 26 % from -40 to 125 C and offsets most of the ring's own rise. Two
earlier attempts put the slope on the first core and held the band, but moved the pump's hold levels, which
follow IBP, past their limit at ss (10.88 and 17.92 mV). The second core adds about 0.09 mW to the bias at tt
(design failure notes, 45).

9. The clock-controlled divider
===============================

The divider bench drives div2 from a copy of the ring's output stage and loads it with its eight buffers, with
div2's master and slave started from the preset (section 7). At ss it
divides from 4.1 GHz up to the figures of section 8.3 in each mode (100 points an input cycle). Above about 20 GHz
the top of the range depends on the time step and the sweep's grid, so the ratio of the two is not a measure of the
technique. In this release the pull-down of div2's load gate bias is a two-high stack and its weak pull-up a
four-high stack of l=21n devices. Its latch devices carry 12, 16, 16, 24 and 4 fins (load, sense, hold, clock,
switch), twice size 1 of the study below but for the switches, so that its outputs keep their slope under the
buffers' larger pairs.

A size study at ss (benches/divider_sizes.py, not part of CI) scaled the devices of the previous release's div2,
whose load gate bias was set by single l=42n and l=84n devices. The table below gives the top of the unbroken range
in each mode and the divider's current at 4.8 GHz.

.. list-table::
   :header-rows: 1

   * - Size
     - Fins (load, sense, hold, clock, switch)
     - fmax CCM = 1
     - fmax CCM = 0
     - Current CCM = 1 / 0
   * - 1
     - 6, 8, 8, 12, 4
     - 27.13 GHz
     - 21.67 GHz
     - 0.270 / 0.259 mA
   * - 0.5
     - 3, 4, 4, 6, 2
     - 38.26 GHz
     - 36.86 GHz
     - 0.146 / 0.141 mA
   * - 0.375
     - 2, 3, 3, 4, 2
     - 27.13 GHz
     - 34.86 GHz
     - 0.108 / 0.103 mA
   * - 0.25
     - 2, 2, 2, 3, 1
     - 5.21 GHz
     - 5.32 GHz
     - 0.094 / 0.093 mA

Only the quarter size ends its range near the rows, and there both modes reach about the same frequency at the
same current. This study therefore shows no power saving from the clock-controlled transistors on this kit.
CCM = 1 meets its 5.9 GHz row at 0.108 mA and misses it at 0.094 mA. CCM = 0 meets its 5.0 GHz row at the
smallest size run, so its least current was not found.

10. Open items
==============

Every row of the specification that is not met yet, and every part not built yet, is listed in the pending list
with its reason. CI prints that list after the sign-off run. The design failure notes record each failure with its
cause and fix. The open items of this release are the following.

- The ring's ends over the whole envelope, outside CI (section 8.9). At ss, 125 C, 0.735 V with R and C -20 %
  band 0 reads 4.279 GHz at VI = 0.2 V, so no band reaches 4.2 GHz. At the two four-way crossings of the rows
  band_low_fast_crossing and band_high_slow_crossing, 29 and 27 of the quad bench's 30 seeds hold both targets
  on the cells before the second reference core. The quad bench's ring scan stops at both at its 4 ps step, and
  at ff, -40 C, 0.665 V with R and C +20 % band 0 runs below the ring bench's windows.
- pump_hold at the crossings, outside CI: 16.77 mV at ff, 125 C and 0.665 V, over its 10 mV limit, and at ss,
  -40 C and 0.665 V the pump bench's operating point fails on the second reference core, where it read 10.30 mV
  before (design failure notes, 46.5 and 49).
- The second reference core (design review, section 8): the bias draws 0.387 mW at tt against its 0.3 mW, the
  kit resistor carries 113 to 202 mV over the envelope against rule 10's 150 mV, IBV's rail copy is estimated at
  3.5 to 4.3 % (1 sigma) against rule 10's 3 %, and IBV rises 7.6 to 11 % from 0.665 to 0.735 V. The bias
  cell's stack midpoints carry no wire load.
- signoff_cpu_budget. The sign-off of commit 6907e0b took 116 minutes on this machine, near CI's 120, and its
  benches printed about 745 CPU-minutes, more than the architecture's 200. The three loop runs at 1 ps set its
  length. Three attempts and the analysis in the design failure notes, section 43, show the 200 out of reach on
  this design (sections 8.6, 48 and 50.9).
- ``make wireload2x`` and ``make datasheet``, which are not built yet.

quad_error and quad_error_100_seeds are met in both modes (section 8.7).

The table below compares the release of commit 36f820f, the first with the ring and bias at their budget, with
the release before it, whose ring and bias were built far under their budget, on the rows that those cells were
made for. This release's figures are in section 8. Both columns come from ``.ci/run`` on a clean clone, on
schematics or through the model as in section 8, and jitter is an estimate from simulated sensitivities and
device noise through the model.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Previous release (commit a009450)
     - Commit 36f820f
   * - jitter at ss, CCM = 1 and 0
     - 4 ps
     - 13.92 and 13.91 ps
     - 2.62 and 2.51 ps
   * - quad_error at ss, CCM = 1 and 0
     - 3 ps
     - no figure (stops at seed 7018)
     - 2.78 and 2.52 ps
   * - band_reach_fail at ss
     - 0
     - no figure
     - 0
   * - band_high at ss
     - 4.9 GHz min
     - 5.36 GHz
     - 5.46 GHz
   * - bw_min and bw_max over the corners
     - 14 and 28 MHz
     - 15.74 and 24.45 MHz
     - 19.29 and 25.65 MHz
   * - relock at ss
     - 400 ns
     - 266.7 ns
     - 266.7 ns
   * - ring_startup, worst
     - 20 ns
     - 2.05 ns
     - 10.45 ns
   * - power of the blocks at tt
     - 26 mW
     - 1.05 mW
     - 3.20 mW

The previous release's quad bench stopped at seed 7018, whose ring did not leave its operating point, and its
jitter was set by the bias cell's current noise. Section 8.3 compares the two rings' supply sensitivity, which the
ring bench prints but does not judge. Section 8.8 compares the two rings under a supply step, and sections 8.9 and
8.10 at slow-cold.

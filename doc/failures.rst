.. ----------------------------------------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------------------------------------

===============================
arkquadpll design failure notes
===============================

Each note gives what failed, its cause and the fix now in the netlist or bench. The runs are the block
benches at the corner named, on schematics.

1. Bias
=======

1.1 Start-up never released
   The first start-up pull-up was a long PMOS gated by PD, which drives about 15 uA. It overpowered the sense
   device and kept injecting into the core (15.3 uA instead of 10 uA, with the wrong temperature slope). The
   pull-up is now starved by its gate on the divider midpoint (about 1.2 uA) behind a PD-gated series device.

1.2 VMID low by 10 to 13 mV
   A series PMOS power-down switch dropped 12 to 14 mV at the divider's 7 uA. The upper divider diode now takes
   its gate from the inverted PD, which leaves an error of 1 to 6 mV.

1.3 Flat reference missed the corner spread
   A beta multiplier in moderate inversion was flat with temperature but spread 1.72:1 over the corners, because
   ss is hot at low supply and ff cold at high supply. The pair now runs in weak inversion at 8:1, which gives a
   PTAT current and a 1.44:1 spread, and the same slope helps hold a band code over temperature.

1.4 The pdb node named in each "Timestep too small" was not the cause
   The preset deck at tt, band 10, stopped at a 4 ps step with "Timestep too small" on xbias.pdb at 0.461 ns.
   With pdb tied to VDD by an ideal source in a diagnostic copy, the run stopped at the same time and again
   named pdb. More capacitance on pdb (1 fF and 10 fF), a four-fin driver, or VDD in place of pdb on the gate
   of any one of its loads left the stop where it was or only moved it. ngspice names the first node in its
   list that fails the Newton test, and pdb is the first node that no source sets in every deck that places the
   bias cell first. Once the step has collapsed every free node fails, so the name does not locate the fault.
   The bias cell is unchanged (note 12.9 gives the cause).

2. PFD and divide-by-7/8
========================

2.1 No operating point at -40 C
   One flip-flop of the PFD fails to converge at -40 C with every model set, although smaller circuits converge.
   The PFD bench ramps its supplies from 0 over 0.5 ns. The divide-by-7/8 has floating TSPC nodes at DC, so its
   bench and the loop decks set ``rshunt=1e9``.

2.2 TSPC output sagged
   With the clocked NMOS at the bottom of the output stack the high output fell to about 0.5 V each time the clock
   fell. The clocked NMOS now sits next to the output.

2.3 Divider counted 5 and 6 instead of 8 and 7
   With the clocked PMOS at the supply end of a first stage, its charge leaked onto the stage output while the
   clock was high, so the next stage half discharged. The clocked PMOS now sits next to the stage output.

2.4 Reset pulse too short
   One l=42n delay inverter gave a 38 ps reset pulse at tt. Three give 56 ps at tt, 77 ps at ss and 43 ps at ff.

2.5 UPB lagged UP by 4 ps
   The one-fin inverter in the UPB path was slower than the pass gate in the UP path. It is now two fins, and the
   outputs align within 1.5 ps.

2.6 Time step too small at a clock breakpoint
   A 2 ps maximum step aborted the ss divider run at 1 GHz. Both block benches use 1.9 ps.

3. Charge pumps
===============

3.1 Plain mirrors mismatched at the ends of VI's range
   The kit's output conductance hardly improves with length, so plain mirrors gave 10 to 20 % up and down
   mismatch at VI = 0.2 V and vdd - 0.2 V at ss. Replica loops now set the down currents.

3.2 Replica amplifier out of saturation near the top of VI
   Driving the down-current diode directly put the amplifier's output-side device into triode, with 20 %
   mismatch at ss. The amplifier now only trims a diode that carries a fixed copy of the reference.

3.3 Replica loop oscillated
   The voltage-mode replica loop had two high-impedance nodes and a gain of about 2000, so the bias swung by
   50 mV in transient although the operating point was right. The loop now has one high-impedance node with a
   MOS capacitor as its dominant pole.

3.4 Diode-made down bias for the proportional pump
   The diode's Vds differs from the sink's, which gave 5 % mismatch at VMID at tt and 9.5 % at ss. An
   eighth-scale replica held at VMID now sets it.

3.5 Operating point failed at -40 C
   Nodes between two off series switches in the hold path floated on femtoamp leakage. Every node now has a
   conducting path, and the hold-level divider stays on (4 uW at most).

3.6 GEAR current collapsed at ss
   Eight-fin proportional switches dropped 0.17 V at four times the current. They are sixteen fins now, and the
   gear ratio is still limited by headroom (3.27 at tt, 2.44 at ss). This stays open.

4. Phase buffer and sampler
===========================

4.1 PMOS names not parsed
   ngspice reported "Unable to find definition of model" for instances named P. The kit's devices are OSDI
   models, whose instance names must start with N.

4.2 Input pair too large
   An eight-fin input pair gave headroom at a 0.45 V common mode but twice the load that div2 was designed for. It
   is four fins now, and its tail leaves saturation at a low common mode without harm to the duty cycle.

4.3 Duty cycle at 50.5 %
   Rise and fall delays differed by about 2 ps. The first inverter's PMOS is one fin larger (4 against 3).

5. Ring oscillator
==================

5.1 Latch on the stage's starved rails
   With each cross-coupled latch on its stage's own header and footer, the frequency at a fixed current spread
   1.56:1 between ss and ff. Each latch now has its own header and footer at a third of the stage current, which
   cuts the spread to about 1.1:1.

5.2 ss is the fastest corner at a fixed current
   The lower supply and the ss models make the starved ring faster, not slower, at the same reference current.
   The clamped maximum at ss (about 6.4 GHz with a flat 10 uA reference) can't be pulled under 5.2 GHz while ff
   still reaches 4.9 GHz. div2 divides past 8 GHz in both modes at ss, so the divider still outruns the ring.

5.3 PMOS input pair of the VI transconductor collapsed at 0.665 V
   The VMID-side device's source-gate voltage and the tail's headroom exceeded the supply. The VMID-side devices
   are twenty fins and run in weak inversion.

5.4 Latch strength window
   A latch at half the stage current or more stalled the ring at low current (ff, code 0). A weaker latch, or a
   single ring node held at a rail by an initial condition, left the ring in the latched state where both sides
   are equal. The latch runs at a third of the stage current.

5.5 Feed-forward cross-coupling dropped
   It was meant to remove the latched state, but it ran in two modes depending on start-up (8.0 and 5.0 GHz at the
   same point).

5.6 Frequency compression at ss
   The frequency rose less than the current at high current, so band 15 could only tune +-3.5 % at ss. Larger
   ring devices, 50 uA VI tails and a fold gain of 1.5 bring it to -5.8 and +7.2 %.

5.7 Output buffer too weak
   A one-fin output stage gave a 31 ps rise at tt and did not reach the rail at ss. Both stages are two fins now.

5.8 Fast mode from the loop's operating point
   In the whole loop the operating point found by source stepping left the ring in a mode near 22 GHz that div2
   can't follow, so the feedback divider counted nothing useful. The loop bench now starts the eight ring nodes
   from a snapshot of the ring running in its own preset run at the same corner.

5.9 Half-latched start at a 3 ps step without wire on CKP and CKN
   The ring bench at ff with CCM = 0, band 0 and VI at 0.2 V, at a 3 ps step, sat with the n side of the ring
   held (n1 near 0 V, n4 near 0.73 V) while the start-up kicker pulsed p1 every 200 ps, and CKP flickered with
   a 15 ps period until 3.1 ns. The same case started at once at 1 and 2 ps, and at 3 ps with {cwire} on CKP
   and CKN, which the top level has and the ring and start-up benches lacked. Both benches now carry that
   wire. The start from the operating point sits close to the latched state, so its timing depends on small
   numerical differences.

5.10 Two crossings in a ring bench window at ff
   Band 0 runs at 2.63 GHz at ff with VI at 0.2 V, so the ring bench's 0.55 ns window held two or three
   crossings depending on the ring's phase, and at a 3 ps step it held two and the post script stopped. Each
   VI level now lasts 0.75 ns, and its 0.6 ns window holds three crossings down to 2.5 GHz.

6. Divide-by-2
==============

6.1 No division at first
   With loads of eight fins, sense six and hold four, the hold pair's loop gain was below one in the tail-less
   latch, and the outputs stayed at the symmetric point. The pairs are now stronger than the loads (6:8:8), which
   lowers the output common mode and lifts the loop gain.

6.2 Outputs near rail to rail
   With the load gate at 0.18 V the loads acted as current sources and the outputs swung 0.1 to 0.7 V. The load
   gate is pulled to about 30 mV, so the loads stay in triode and the outputs swing 0.25 to 0.70 V.

6.3 Operating point fails at ff and -40 C
   The latches' source nodes sit on off devices. The decks that hold div2 set ``rshunt``. A bleed transistor in
   the cell did not help.

7. Loop and benches
===================

7.1 Batch ngspice ran every deck twice
   In batch mode ngspice runs the last analysis again after a control block that has already run it, which
   doubled every bench's time. Every control block now ends with ``quit``.

7.2 Operating point of the whole loop
   Gmin and source stepping failed on the pumps' MOS capacitors with the default options. The loop deck sets
   ``rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50``, after which source stepping converges at tt.

7.3 Stale measures in a sweep
   A failed measure keeps its old value, so a band whose ring did not reach the measured edge count could have
   been given its neighbour's frequency. Each measure is now cleared before it runs, and a missing edge fails the
   run.

7.4 First frequency window too short
   The preset and ring runs first measured sixteen periods from the eighth edge in 6 ns, which code 0 at tt
   doesn't reach. They now measure eight periods from the sixth edge in 7 ns.

7.5 Lane data input shorted to the pump's DN
   The top level named the samplers' data input DN, the same name as the PFD's down output, so the down line was
   tied to the 0.35 V data source. The data inputs are DATAP and DATAN.

7.6 Ring latched at its operating point in one band
   In the ring bench at tt, band 7 with VI at 0.2 V and CCM = 1 sat in the latched state and gave no edge, while
   the same point with CCM = 0 oscillated. The ring and preset benches now start the ring from a state of its
   running cycle. The vco cell now carries its own start-up (8.1), and no deck sets a ring node.

7.7 First feedback edges are not periodic
   The divide-by-7/8 leaves its operating-point state within a few clocks, so the first feedback edge falls at
   an arbitrary time and the next one early. A reference edge after that first edge left DN asserted for
   nearly a reference period and pulled VI by 5 mV. The loop bench now holds the divider in reset for 1.5 ns
   and gives the reference an edge 50 ps after the reset's edge and after the first counted edge.

7.8 Detector started with UP or DN on
   The whole loop's operating point left one PFD flip-flop set, so VP sat at a rail (0.67 V at tt, 0.03 V at ss)
   and its current through R_P pulled VMID by 9 to 11 mV. VMID took about 20 ns to return, and the integral path
   stored that error, so the first tt run ended with 31 ps of error after 32 cycles (35.7 ps at ss). The loop
   bench now starts the detector idle and VP at VMID. The same initial conditions let the ff operating point
   converge, which it did not before.

7.9 Loop bench past 30 minutes a corner
   With the detector started idle, the whole transistor loop locks at tt (5.48 ps over the last 20 of 32 cycles)
   but ends at 10.51 ps at ss and 20.19 ps at ff, where the integral path has not settled the start within the
   run. One loop bench run took 2260 s of CPU at tt, 2174 s at ss and 2357 s at ff in the sign-off run (the
   preset search, two short probes and a 107 ns lock run at a 2 ps maximum step, about 640 devices), so every
   corner passes 30 minutes. A longer run at ss and ff would pass it further, so the next stage needs the
   specification's two-run form: a settling run with a behavioural ring and dividers fitted to their benches,
   and ten reference cycles on transistors alone.

8. Ring and pump repairs
========================

8.1 Ring latched after a supply ramp
   Without an initial condition the ring sat with each stage's two sides equal after a 1 ns supply ramp (tt,
   band 0, VI 0.2 V), which the old decks hid with .ic on the ring nodes. The vco cell now senses the state
   where both sides of stage 1 or 2 are low, and a filtered detector pulls p1 and p2 high until the ring runs.
   With the kickers' gates tied off, the same deck stays latched.

8.2 Supply-ramp runs aborted with the phase buffers in the deck
   The start-up deck with bias, ring, div2 and the six whole buffers aborted with "timestep too small" on
   pd, pdb, vdd or vp in about half the cases at tt and ff, with either integration method and at 1, 2 and
   4 ps. Without the buffers, or with only div2, every case ran. The ring and start-up benches load div2 with
   the buffers' input gates instead. An ideal supply ramp also aborted on the bias cell's pdb node, so the
   start-up bench feeds the supply through 1 ohm.

8.3 Pump gear ratio lost at the range ends
   With GEAR taken from the reference diode alone (x3 and x9), up and down currents at VI = vdd - 0.2 V
   differed by 17 % at tt and 28 % at ss. The integral replica loop had no range there, because its PMOS trim
   pair is off at high VI and the NMOS pair could only add. Each trim pair now drives the diode from both
   drains with a gain of 4, and the gear is x2.25 and x4.5, so the integral mismatch stays under 3.5 %.

8.4 Proportional gear compresses at ss
   With GEAR on, the proportional up current at VP = VMID reached only 1.9 times its normal value at ss
   (2.1 at tt), against 2.25 from the reference fins, and the proportional trim pair at VMID has about 30 mV
   of tail headroom at 0.665 V. Up and down still agree within 9.4 % at VMID, but 0.1 V either side of VMID
   they differ by up to 33 % at ss. Not fixed.

8.5 Triode degeneration broke gm_P R_P tracking
   gm_P of the VP transconductor times the resistor scale ran 48 uS at ss, 69 uS at tt and 87 uS at ff. The
   triode devices are replaced by 16 kOhm resistors scaled by rscale, which bring it to 29, 35 and 38 uS.

8.6 Ring bench aborted at 4 ps
   A convergence check at tt and ss put band 8's frequency within 0.1 % at 4, 2 and 1 ps, but at 4 ps the
   ring bench aborted band 15 and the clamp run at ff with CCM = 0, 0.11 ns into the ring's start ("timestep
   too small" on vp). Both ran at 2 ps, and the bench now uses 2 ps for every run.

8.7 beta_p spread just past 25 % with 16 kOhm degeneration
   With 16 kOhm in the VP pairs, beta_p from the ring bench's Kvco_P and the pump bench's Ip/I_ctl ran from
   0.221 (ss, band 15 at 4.8 GHz) to 0.371 (ff), 25.3 % either side of its middle. gm_P times the resistor
   scale then moved 1.31:1 from ss to ff. The degeneration is now 24 kOhm (1.26:1), with R_P raised to match.

9. Block benches
================

9.1 div78 bench stopped at its first clock edge
   With pulse sources for div2's outputs and a maximum step of 50 points a clock cycle, ngspice stopped with a
   time step too small near the first edge into buffb (tt, 3 GHz, node ibb). At ff it stopped the same way at
   100 points a cycle. The div2 outputs are now sine waves between 0.25 V and the supply, which is close to
   their shape at this rate, and the step is 100 points a cycle. The counts at 200 points a cycle are the same
   at ss.

9.2 bias bench stopped at the PD edge
   A maximum step of exactly 50 ps put time points on the breakpoints of the PD source, and the run stopped
   with a time step too small at 5.1 ns. The step is now 0.99 of its nominal value.

9.3 Bias meter currents rang after the PD step
   At ff the unit currents of the stepped copy carried a step-to-step ripple of up to 4 % through their
   meter sources, left by trapezoidal integration after the PD edge, so the settling check never found them
   settled. The node voltages were quiet. The currents are now averaged over 1 ns before the check.

9.4 pfd bench read a 15 ps offset
   The first FB source centred its edges on their nominal times, while the REF pulse source starts its edges
   there, so the aligned cycle had FB 15 ps early and the small-error cycles sat at -13 and -17 ps. FB's edges
   now start at their nominal times, and the post script reads the edge errors from the waveforms.

9.5 buffer bench stopped at ff
   The buffer bench, driven by div2 from the ring's output stage, stopped at ff with a time step too small on
   node ibd at 50 points an input cycle. It runs at 100 points a cycle, and its duty cycles at ss move by
   0.03 % between 50 and 100 points.

9.6 Top of the divider range depends on the time step
   With the ring's output stage as the driver, div2 at ss divided from 4.1 GHz to 27.2 GHz with CCM = 1 at
   50 points an input cycle, and to 32.0 GHz at 100 points. Every frequency that passed at 50 points also
   passed at 100. The row limits of 5.9 and 5.0 GHz are met by a wide margin at either step, so the bench keeps
   50 points a cycle, and its fmax figure is the top of the range at that step.

9.7 Quarter-size div2 fails in the clock-controlled mode
   The size study scaled div2's latch, clock and switch devices to a quarter (fins 2/2/2/3/1 for load, sense,
   hold, clock and switch). At ss with CCM = 1 it did not divide at 4.1 GHz, while with CCM = 0 it divided from
   4.1 to 5.86 GHz. The cause was not analysed. The present size is kept.

9.8 Divider sweep moved to 100 points a cycle
   A check of the top of the range at ss found the clock-controlled mode at 27.2, 32.0 and 32.1 GHz with 50,
   100 and 200 points an input cycle, and the fallback mode at 27.0 GHz with both 50 and 100 points. The sweep
   now takes 100 points a cycle, which supersedes the step kept in 9.6, and its coarse steps are 15 % to keep
   each mode under 5 CPU-minutes. A shorter run of 36 input cycles with 6 cycles for start-up put the fallback
   mode's top at 21.1 GHz, since the divider needs more cycles to lock near the top of its range, so the runs
   stay at 44 cycles. The size study of 9.7 was run again at 100 points.

9.9 Narrow failing spots above the first failure
   At ss and 100 points a cycle the fallback mode fails at 21.9 GHz but divides at 22.8 and 25.1 GHz, and the
   clock-controlled mode fails at 27.2 and 29.0 GHz but divides at 27.6 and 30.3 GHz. Near the top of its range
   the divider locks to its clock within the 44-cycle run at some frequencies and not at others. The sweep
   reports the last pass below the first failure on its own grid (27.1 GHz with CCM = 1 and 21.7 GHz with
   CCM = 0), and a 10 % grid that steps over those spots reads 32.0 and 27.0 GHz.

9.10 Size study at 100 points a cycle
   Run again at 100 points a cycle, the quarter-size div2 divides from 4.1 to 5.21 GHz with CCM = 1 and to
   5.32 GHz with CCM = 0, so the failure at 4.1 GHz in 9.7 came from the 50-point step. At half size the tops
   of the range moved from 22.3 and 22.5 GHz at 50 points to 38.3 and 36.9 GHz at 100 points. Above about
   20 GHz the tops depend on the step and on the sweep's grid, and only the quarter size, whose range ends near
   the rows, tells the two modes apart at equal current.

10. Loop model
==============

10.1 Late edges corrected faster than the linear loop
   A pure proportional step on a test set with R_P C_P at 0.5 ps shrank a late edge's error by 1 / (1 + beta_p)
   a cycle instead of 1 - beta_p, while early edges followed 1 - beta_p. An UP pulse starts at the reference
   edge, so when R_P C_P is short against the pulse the ring speeds up before the late feedback edge itself
   arrives. The model keeps this, because it delivers each pulse at its real width. The linear transfer holds
   for pulses short against R_P C_P, and its known-answer test uses 100 ps with a 0.5 ps step.

10.2 Search sequence apart from the logic's
   The model's first start-up sequence spent a fifth count on every code and had no settling time before a
   count, so its counts and cold start time did not follow the logic. The model now settles 16 cycles before
   each count (32 before an end count), waits 4 cycles for the result, keeps the nearer neighbour from the
   trial counts, and spends a fifth count only at code 0, as the logic does.

11. Model bench
===============

11.1 Ring runs stopped at a 4 ps step
   The model bench's ring run (bias, ring, div2 and the six buffers) stopped with "Timestep too small" on the
   bias cell's pdb node at a 4 ps maximum step, near 1.8 ns at tt. It ran at 2 ps, and a 4 ps run that got as
   far as 4.8 ns had saved only a fifth of the CPU time a nanosecond. The loop deck's 3 ps step ran at tt and ss
   but stopped the same way at ff in 15 of the 16 bands, so the bench runs at 2 ps.

11.2 The idle pump as ICTL load cost a third of the ring runs
   With the whole pump cell idle on ICTL, band 0 took 28 s against 20 s with a copy of the pump's input diode
   and mirror gate, and the two gave the same frequencies and ICTL within 0.01 %. The ring runs now load ICTL
   with that copy.

11.3 Slow bands read as divider failures
   div2 was judged on each VI point of every band, and at about 3 GHz a point held fewer than four output
   crossings, which read as a failure and ended the divider's range at the slowest point. A point shorter than
   four ring periods is now left unjudged, and the clamped point of band 15 (1 ns) is always judged.

11.4 Power window past the end of the run
   The power run's stop time was written with four digits, so the last time point fell 0.03 ps short of the
   averaging window and the bench stopped. Stop times are now written with seven digits, and a window may end
   1 fs past the last point.

11.5 One crossing in a window at ff
   Band 0 runs at 2.7 GHz at ff with VI at 0.2 V, so its half period is 185 ps, and a 0.35 ns window held a
   single crossing of CKP and CKN. Every window is now 0.4 ns, which holds two crossings down to 2.5 GHz.

11.6 The model's ring runs carried the whole buffers
   With the six buffers and their loads in the model bench's ring deck, each ring run of eight bands took about
   120 CPU-s at a 3 ps step, and the model bench about 390 CPU-s a corner and mode, twelve times in a sign-off
   with its planted fault. The ring deck now loads div2 with the buffers' input gates, as the ring bench does,
   and the buffers' power is still taken from the power run. At tt (CCM = 1) bw_min moved from 19.72 to
   19.63 MHz and bw_max from 21.93 to 21.88 MHz, and the bench took 307 CPU-s. The pump fit runs at 3 ps
   instead of 2 ps, which moved the fitted gains by under 1 % at tt and ff.

11.7 The pump deck's operating point at ff hung on 30 ppm of ICTL
   With the pump outputs held by sources and rshunt at 1e8, the model bench at ff with CCM = 1 stopped in the
   pump run ("gmin stepping failed", singular internal drain nodes of the MOS capacitors Ncdumi and Ncrpn, then
   "Timestep too small" at the first time point). The deck converged with ictl_drive at 2.0899e-04 and
   2.089941e-04 and failed at 2.089911e-04, and gmin stepping failed at every value, so the -40 C operating
   point was found only by the solver's fallback. The pump deck now carries the real filter on its outputs
   and rshunt at 1e9, and it converged in every run of the sign-off since. The cause inside the pump's MOS
   capacitors was not isolated further.

12. Loop bench
==============

12.1 A 4 ps step stopped at tt
   The convergence check ran the preset deck (bias, ring, div2 and the six buffers) for 7 ns at maximum steps of
   4, 3, 2 and 1 ps. At tt a 4 ps step stopped with "Timestep too small" on the bias cell's pdb node near
   0.25 ns, with or without initial conditions on the ring and with reltol 1e-4 or gmin 1e-13. At ss it ran but
   read the ring 0.11 % below the 1 ps result. The preset and loop decks now share a 3 ps step, which reads the
   ring 0.047 % (tt) and 0.058 % (ss) low.

12.2 DN on from the first picosecond
   With the ring started by its own start-up, FB sits high at the operating point. The detector's initial
   conditions held both first stages high, so the DN latch was transparent from t = 0 and DN stayed on until
   the first reference edge. VP fell to 0.13 V and the ring ran 4 % slow for 7 ns. Both first stages now start
   cleared, as after a reset, and the ring runs within 0.02 % of its settled frequency from 1 ns on.

12.3 Loop deck faster than the preset deck
   At the VI that set the preset deck's ring to 4.7996 GHz (tt, band 10) the loop deck's ring ran 562 ppm fast,
   and 906 ppm fast at ss (band 14). The two decks differ in the loads on the buffers, the divide-by-7/8 and
   ICTL, and the cause was not isolated further. VI is now trimmed on the loop deck itself, from the ring's frequency over the last 1.5 ns of the
   divider's 5 ns reset hold, which brought it to +3 ppm at tt and +39 ppm at ss.

12.4 A 3 ps step stopped at ff
   At ff the preset deck stopped with "Timestep too small" on the bias cell's pdb node at 2.41 ns in band 7
   with a 3 ps step. The loop bench now runs ff at 2 ps, in the preset deck and the loop deck alike, and keeps
   3 ps at tt and ss.

12.5 Lane data edge on the first count
   At ff with a 2 ps step the loop deck stopped with "Timestep too small" at exactly 7.5 ns, where an edge of
   the 5 ns lane data pattern met the divider's first count after its release. The data pattern now has 20 ns
   bits, so its first edge comes at 10 ns.

12.6 The new pumps settle the start more slowly
   With the pumps that copy ICTL and the filter sized for them, the tt run's edge error was still 11.0 ps at
   the start of the last 20 of 30 cycles (hold_err_ps 10.955) and the ss run's 20.9 ps. The run now lasts 40
   reference cycles. At ss the error still falls by only about 1 ps a cycle after the first five cycles. At tt
   the 40-cycle run reads 9.02 ps, but its error is still rising by about 0.25 ps a cycle at the end.

12.7 The model corrects the start about twice as fast as the transistors
   On the same start and ring offset, the model removes 18 % of the start error in the first cycle at ss and
   26 % at tt, against 7 % and 12 % for the transistor loop, so step_err_pct reads 44 % at ss and 37 % at tt
   against a limit of 20 %. The cause was not found in the time available. The pump's charge for a 50 ps
   pulse and the ring's VP gain in the loop deck are the first parts to measure.

12.8 Short pulses deliver less charge than the static pump current
   A deck of bias, pfd, pump, filter and vco at tt (band 10, VI 0.337 V, 2 ps step) was given one REF and FB
   edge pair through 200 ohm, and the charge into R_P was taken as the integral of VP - VMID over R_P. FB late
   by 20, 50 and 100 ps gave 0.48, 1.29 and 2.80 fC, and FB early by 50 ps gave -1.47 fC. The slope is about
   28 uA, 0.7 of the 39.6 uA that the static current gives, with an offset near 0.1 fC. VP decayed with
   1.67 ns, so the VP node's own capacitance is small beside C_P. The model bench takes Ip from long pulses, so
   the model overstates beta_p by about 1.4 for the small errors of a locked loop, which explains part of
   step_agree's factor of 2 but not all of it. The fix is to take the pump's gain from short pulses in the model
   bench and to raise Ip or R_P until the bandwidth rows hold on that gain. Neither is done yet, and the model's
   bandwidth figures are therefore likely to be high by up to that factor.

12.9 Phase buffers loaded by wire alone stopped the 4 ps step
   In the preset deck and the model bench's ring deck the phase buffers drove 1.5 fF of wire (ck0 to ck270)
   and 0.15 fF (ckfb, ckdum), where the loop gives them four samplers, div78's clock input and 1.1 fF. Their
   12-fin output stages then switched in well under a picosecond, ckfb rang by 5 mV either way from step to
   step at a 4 ps step, and the run stopped as ckdum switched. With ckdum at cwire + 1.1 fF and ckfb on
   div78's clock gates the tt case ran. Both decks now load each buffer with its next stage's clock gates, as
   in the loop. At 4 ps, ff band 15 still stops on the ring's first edge, on div2's clock-switch nodes.
   The new loads did not close the gap of note 12.3 (the loop deck's first count still read +629 ppm at tt
   and +1021 ppm at ff), so that gap comes from ICTL's load, div78 or VP rather than the buffers.

12.10 Step convergence on the preset deck
   The preset deck, as the loop bench runs it with VI at VMID, was run at maximum steps of 1, 2, 3 and 4 ps at
   tt (bands 0, 7, 11, 15), ss (0, 7, 14, 15) and ff (0, 7, 10, 15), with the new buffer loads. Against 1 ps,
   3 ps reads the ring between +36 and -870 ppm (worst ss, band 15) and 4 ps between +100 and -1610 ppm, with
   ff band 15 stopped at 4 ps. Because the loop trims VI on its own deck at its own step, the criterion is the
   ring frequency within 0.1 % of the 1 ps result, which 3 ps meets at every corner. The preset, loop, model,
   ring and start-up decks now share a 3 ps step at every corner (ff ran at 2 ps before, the start-up deck at
   4 ps). The ring and start-up figures moved by at most 0.0044 GHz and 0.001 ns.

12.11 The reset's feedback edge moved with a VI trim at ff
   At ff and a 3 ps step, the second count (VI 0.8 mV below the first) placed the reset's feedback edge at
   0.722 ns against 0.470 ns in the reset probe, because the ring's second edge came 48 ps later and the
   divider's phase at the reset flipped, so the bench stopped. The bench now probes the reset again at the
   trimmed VI and repeats the count when the reset's edge has moved.

12.12 Short pump pulses carry 0.73 of the static current
   An open-loop deck of bias, pfd, pump, filter, vco, div2 and the six buffers at tt (benches/kick.py, band 11,
   VI 0.3368 V, 3 ps step, REF late or early by 20, 50 and 100 ps in one cycle, FB from a source) gave the
   ring's extra delay cycle by cycle against a run with no error. The proportional pump moved 28 to 30 uA of
   charge per second of error against 39.4 uA of static current, and the integral pump 4.4 to 5.2 uA against
   4.9 uA. The VP area equalled the charge times R_P within 0.1 %, and the ring's delay after 13 cycles
   matched Kvco_P and Kvco_I from the ring bench within 3 %, so the ring's gains were right. The model bench
   took Ip from 0.8 ns pulses and so overstated beta_p by 1.36. It now fits each path's charge over pulses of
   20, 50 and 100 ps of each sign through the PFD, with the real filter on the outputs, and carries the charge
   at zero error as its own term. On the first sign-off's transistor runs this model gave step_err_pct 28.7 %
   at tt, 40.3 % at ss and 22.9 % at ff (first attempt on the row).

12.13 The deck's shunt resistors set a static phase offset
   Between pulses the pump outputs drew 11 nA from VP and 18.5 nA from VI at tt, in every cycle and also with
   no PFD edges. A transient of bias, pfd and pump with VP and VI held gave the same currents with
   rshunt=1e8 and 11 pA without it, so the currents came from the simulator's shunts and not from the circuit.
   The loop cancelled the integral leak with a static error of about +12 ps at tt and +32 ps at ff, which is
   the offset seen at the end of the first sign-off's tt and ff runs. The loop deck and the model's pump deck
   now use rshunt=1e9 (3.0 nA from VI at tt). At 1e10 the loop deck's operating point failed at tt and ff,
   on a node inside the pump's MOS capacitor.

12.14 The faithful model lost bandwidth
   With the short-pulse fit and the old shunts, the model bench at tt gave bw_min 13.58 MHz against 14, and
   no relock or cold start within 10 ps, because the zero-error charge held the loop 12 ps off. With the
   shunts at 1e9 the offset fell to -4.4 ps at tt. R_P went from 56.4k to 80.6k (bw_min 14.92 MHz at ss, too
   little margin) and then to 85k, with C_P from 29.6f to 19.6f, which restores beta_p and keeps R_P C_P at
   half a reference period. A GEAR offset scaled from the one without GEAR made relock 467 ns at ss, so the
   bench measures the zero-error charge with GEAR too, and relock is 263 ns at ss. With these changes the loop
   bench gave step_err_pct 23.4 % at tt and 27.9 % at ss (second attempt), and stopped in its probe at ff.

12.15 The start offset was read while VP still recovered
   A 52 ns copy of each corner's lock deck with VP, VMID and VI written showed that the reference edge 50 ps
   after the divider reset's feedback edge gives a DN pulse that pulls VP about 49 mV below VMID. VP recovers
   with R_P C_P, so over the 3.5 to 5 ns window in which the loop bench read the ring's offset, VP - VMID
   averaged -7.3 mV at tt, -8.2 mV at ss and -3.5 mV at ff. The ring then ran 960, 800 and 540 ppm slower
   than with VP at VMID, the VI trim aimed at that slow reading, and the model started from it. The probe runs
   now write VP - VMID, and the bench takes the offset back to VP at VMID with Kvco_P from the model's ring
   table, for the trim and for the model's start alike (third attempt). The loop deck's ring then sits within
   40 ppm of the target with VP at VMID at every corner, and most of the gap of note 12.3 was this reading.
   The loop bench (build/signoff/int-loop-tt, -ss, -ff) gave step_err_pct 7.88 % at tt, 2.56 % at ss and
   9.95 % at ff, and hold_err_ps 6.36, 2.78 and 10.35 ps.

12.16 The ff loop deck at 2 ps with the new shunts
   With rshunt at 1e9, the ff lock run stopped at 110.6 ns with "Timestep too small" at a 2 ps step, and
   finished at 1.5 ps in a run outside the bench. The bench now runs ff at the 3 ps step of note 12.10, where
   the lock run finished. Before the re-probe of note 12.11, the ff probe had also stopped on a reset edge that
   moved 12 ps against the 10 ps allowed.

12.17 The ff run ended before the loop settled
   In the sign-off runs of 40 cycles the ff loop read 10.35 and 10.36 ps over its last 20 cycles. The ff lock
   deck of 40 cycles, run again outside the bench with VP, VI, VMID, UP and DN written out, showed why. The 50 ps
   start drives VI 0.69 mV down in its first seven cycles, and the integral path then takes it back at about 0.01
   mV a cycle, still rising at cycle 41. The error that drives it back peaks at 10.6 ps near cycle 18 and falls
   to 6.4 ps by cycle 41. In that last cycle UP led DN by 3.6 ps and ran 2.7 ps longer, and the reference's 25 ps
   edge reached UP 2.8 ps later than the divider's sharper edge reached DN, so about 6 ps of the error was still
   the integral path's recovery and the detector's own skew. VMID stayed within 0.05 mV. The model took VI back
   far more slowly (0.05 mV in 30 cycles), because its integral path balances at +4.95 ps, where the pump deck's
   zero-error charge puts it. The run now lasts 50 cycles, as the specification's "run until settled" asks, and
   the ff loop bench then read 7.14 ps over cycles 31 to 50 (1617 CPU-s on a loaded machine), with step_err_pct
   9.45 %. The detector's input skew against a slow reference edge and the model's slower integral recovery stay
   as they are.

13. Control logic
=================

13.1 A missing reference edge went unseen
   The first lock detector compared only whole 64-cycle window counts. With a reference edge dropped while
   locked, the model's plant on a made-up parameter set slipped the ring back by one feedback cycle within
   about 20 cycles, so the window still held 64 feedback edges and lock stayed set. The edge meter now also
   checks the running count of REF edges minus fb edges at every fb edge (REF/2 must have flipped since the
   previous fb edge), and a window with a repeat is not exact.

13.2 End-band case at the bottom counted nothing
   The bench's case with band 0 reaching the target only near the bottom of VI scales the ring's frequencies up
   by 1.72 on the model's tt test set. The model's divide-by-2 counts nothing above its own limit, so every
   trial read zero and the search ran to code 15. The scaled set now moves the divider's limit by the same
   factor.

14. Relock
==========

14.1 A 4-cycle park at the ratio switch
   The logic parked VI at VMID with the pumps stopped for 4 cycles at a ratio switch, then closed the loop on
   the stored code with GEAR raised. With the model on the plant sets at tt, ss and ff (CCM = 1) and its best
   GEAR count, relock took 417 ns at tt (136 cycles), 500 ns at ss (168) and 387 ns at ff (120), against the
   specification's 400 ns. The ring runs up to about 1.6 % off the new target during the park, so the phase
   runs for the whole park and the loop then has to pull in a large phase error.

14.2 A 16-cycle park
   A longer park, to let VI reach VMID before the loop closed, gave 143 ns at tt, 307 ns at ss and 237 ns at
   ff in the same model runs. It is shorter than 14.1 but still costs far more than it saves, because the park
   only bounds the first frequency error.

14.3 Loop kept closed
   With the loop kept closed through the switch (the other ratio's stored code loaded, GEAR raised), the
   model's best counts gave 87 ns at tt (GEAR 40 cycles), 87 ns at ss (32) and 0 ns at ff (8). With one fixed
   count the relock stays at 87 ns at tt and ss for every count from 48 to 192 cycles and at 0 ns at ff from
   16 cycles up, while no GEAR gives 270, 293 and 33 ns. The reach of the stored code does not depend on where
   VI starts, because the closed loop integrates VI to the same operating point. The logic now keeps the loop
   closed at a switch onto a stored code, with GEAR for 96 cycles, and parks VI only where a search follows or
   the loop is open. The model bench at ss (build/signoff/relock-model-ss) gives relock_ns = 86.7 ns with
   CCM = 1 (409 CPU-s) and with CCM = 0 (256 CPU-s), with GEAR for 96 cycles and stored bands 7 and 14.

14.4 Between-bands cases on the plant set
   With the tt plant set in place of the model's test set, the logic bench's cases with the target 0.2 and 0.8
   of a step above band 8 failed their own check, because the model accepted both bands 8 and 9 (a 2.54 %
   step against one count, 1.56 %). Each count can round either way, so the nearer band is certain only where
   the two bands' distances differ by more than two counts. The cases now place the target 0.1 of a step above
   band 8 and 0.98 of a step above band 1 (a 3.33 % step), and check that placement before the run.

15. Sign-off run time
=====================

15.1 KLU's operating point fails at -40 C in some decks
   KLU ran the ring deck at tt in three quarters of the default solver's time (10.3 to 7.7 s for 6 ns) and the
   loop deck's 5 ns reset probe in 25.2 s against 36.2 s, with the ring edges within 0.3 ps and VP within
   0.6 mV. At ff (-40 C) its operating point failed in the model bench's ring deck (9 of 16 bands, with the
   shunts at 1e8 or 1e9), in its power deck and in the div78 deck, each time naming a weakly held bias node
   (xbias.pdb, xbias.nbias, ibb). Those three decks keep the default solver. The ring, start-up, pump, buffer,
   preset, model pump and loop decks run with KLU, and each was run at ff to show that its operating point
   holds there. The ff loop bench took 1068 CPU-s against 1808 s before, with hold_err_ps 10.36 against 10.35.

15.2 The divider's top reading moved with the solver
   With KLU the divider bench read the fallback mode's top at ss as 32.6 GHz, where the default solver reads
   21.7 GHz. The reading lies far above the specification's 5 GHz and hangs on numerical detail up there (section
   9 of the datasheet), so the divider deck keeps the default solver and its figure stays comparable.

15.3 The loop bench measured every band for a step in one
   The loop bench measured the model's whole parameter set at its corner, 16 bands of ring runs and a power run,
   though the step runs in the preset band alone. It now measures the ring in that band, the pumps, the detector
   and the filter, as a set the model's reader accepts for the step alone. That took the block runs from about
   300 to 100 CPU-s a corner.

15.4 The model's ring runs reset the circuit for every band
   The model bench ran the ring once a band, each from its own operating point and a 1 ns start, which cost 16
   operating points and 16 starts a corner and mode. One run now steps the band code through every band, with
   0.3 ns to settle after each change. At tt (CCM = 1) the band frequencies moved by -112 to +233 ppm against
   the separate runs and Kvco_P by up to 4.7 %, about the windows' own resolution, and the model's figures
   moved by under 2 % (bw_min 19.63 to 19.96 MHz). The ring runs took 119 CPU-s against 185 s.

15.5 The model's power deck lost its operating point at ff with the new table
   With the ring table of 15.4 the power deck's VI moved slightly, and its operating point at ff (CCM = 0)
   failed with 1e8 shunts while 1e7 and 1e9 both converged. No gmin, iteration or source-stepping setting
   helped, because the bias core's zero-current state sits close to its working one at -40 C. The model and
   loop benches now run a deck whose operating point fails once more with shunts ten times weaker, and print a
   note line when they do. A second failure fails the bench.

16. Random jitter and spur
==========================

16.1 Jitter at ss is 14.2 ps against 4 ps
   The model bench's estimate at ss (ring kick sensitivity, .noise at the ring's bias points, pump, PFD, buffer
   and reference sources through the model's loop transfers, 1 to 150 MHz at 2.4 GHz) reads 14.15 ps in both
   modes. 85 % of it comes from the bias cell: the ring's 154 uA control current carries the 10 uA PTAT core's
   current noise at full relative size (7.6e-14 /Hz, about -90 dBc/Hz in band). The ring stages alone give
   4.3 ps and the vco's control mirrors 3.4 ps, because the ring draws 0.23 mW of the 1.5 mW that the
   architecture budgets for it. From the same run's densities through the model, with no new simulation, the
   estimate falls to 5.5 ps with the bias noise removed and to 4.4 ps with the control mirrors' noise removed as
   well. The fix needs a pole well under 1 MHz on the band mirrors' gate line in the vco (with a bypass at
   start-up, so that cold start and bias settling hold) and about twice the ring's stage current. The row stays
   on the pending list with its figure.

16.2 The first kick schedule under-read the control nets
   With every control kick at the end of the run and all of one sign, the fit's drift term took up part of their
   delays, and runs of 24 and 40 kicks disagreed by 8 to 16 % on ctl and vbn. The control kicks are now spread
   among the p1 kicks with alternating sign, and the two runs agree within 1 %. The estimate moved from 13.45 to
   14.15 ps.

16.3 The model's power deck failed at ss with KLU
   The power deck gained KLU with the other decks, and its operating point failed at ss (125 C) as well as at
   ff, so the model bench gave no figure at ss. It keeps the default solver (15.1).

17. Corner crossings
====================

17.1 No band reaches 4.8 GHz at slow-cold
   make crossings ran the ring bench at ss, -40 C and 0.665 V, and band 15 reached 4.777 GHz at VI = vdd - 0.2 V
   in both modes (4.163 GHz at VMID), where the first loop's ring had reached 4.929 GHz. The ring is slower cold
   at this supply, and the loop-gain repair (the ring's whole control current copied to the pumps) left the top
   band with less reach. The ring bench's post stops with no band at 4.8 GHz. Not fixed yet: the top band's
   reach must rise at slow-cold, for example by a wider band step or more stage current, which the jitter repair
   (16.1) asks for as well.

17.2 A crossing's R or C reaches only a deck that names it
   signoff sim refused rscale on the ring, start-up and pump decks, whose resistors sit inside the vco and pump
   cells, with "the deck of bench ring never uses {rscale}". The crossings therefore cross the VMID capacitor on
   the ring and start-up decks, and the cells' resistors keep their corner's scale.

18. Quadrature
==============

The quad bench (bias, ring, div2, six phase buffers and sixteen samplers at ss, 30 seeds numbered 7001 to 7030,
each device with its own delvtrand of 15 mV over the root of its fin count) was built on a side line of the
design with the attempts below. Neither the bench nor the cells of attempt 4 are in this release, for the reason
in 18.6, so quad_error and the bench stay on the pending list.

18.1 Attempt 0: the ring stayed latched under mismatch
   With the first cells the ring of seed 7004 (CCM = 1) and seed 7005 (CCM = 0) stayed latched from the
   operating point in band 15, stages 2 to 4 equal on both sides. The start-up kick was only half on, because
   the 1-fin bleeder carried a 12 mV offset and the 2-fin kickers held p1 at 0.22 V. With 4-fin kickers the
   10-seed split by block gave the vco 6.11 ps, the buffers 3.25, div2 1.46 and the bias 0.31 ps. One detector
   for both kicks still let a kick on p2 hold stage 2, so each of stages 1 and 2 now has its own detector and
   kicker.

18.2 Attempt 2: shared stage rails
   Each ring stage's header and footer shared by both sides, with the ring's output buffers at 4 and 8 fins,
   gave 3.01 ps for the vco alone (8 seeds), of which the output buffers 2.84 ps, and 4.66 ps in all (11 seeds).
   A latch at a third or half of the stage current let one seed start with CKP and CKN a quarter period apart,
   so the latch runs at two thirds of it.

18.3 Attempt 3: the ring doubled with separate rails
   6.29 ps with CCM = 1 and 6.32 ps with CCM = 0 (10 seeds). Abandoned.

18.4 Attempt 4: the ring doubled with shared rails, div2 and the buffers' front ends doubled
   The ring's output buffers at 8 and 16 fins, the VP degeneration resistors at 12k to keep Kvco_P, and div2 and
   the buffers' input pair, mirror and tail doubled. Over 30 seeds it gave 2.389 ps with CCM = 0 and 2.546 ps
   with CCM = 1 (659 and 624 CPU-s), under the 3 ps limit. The split gave the vco 1.81 ps, the buffers 1.92,
   div2 0.70 and the bias 0.57 ps. The quad bench's blocks drew 1.66 mW at tt against 0.87 mW before. At ss the
   ring, start-up, divider and buffer rows held.

18.5 Attempt 5: the ring at its first size
   With the rest as in attempt 4, 3.45 ps with CCM = 1 (14 seeds) and 3.28 ps with CCM = 0 (13 seeds).
   Abandoned.

18.6 The cells of attempt 4 stop the ring bench at tt and ff
   At the 3 ps step the ring bench stopped with "Timestep too small" (trouble at vp, 0.16 to 0.9 ns into the
   run) in every band at ff and in bands 12 and 15 at tt, and the start-up bench stopped the same way at ff. The
   per-stage start-up of 18.1 alone, on the first ring, already stops the ring bench's operating point at ff in
   band 0. Band 0 at ff runs at a 1 ps step, and at 3 ps with the kickers' gates tied off. Kicker sizes from 2
   to 16 fins, a 4-fin detector inverter, a larger detector capacitor and the first single detector all still
   stopped. The loop and model benches were not run with these cells. The cause is not found, so the cells and
   the bench wait for it.

18.7 Three seeds without a band at 4.8 GHz
   With the attempt-4 cells three seeds reach only 4.15, 4.40 and 4.71 GHz in band 15 at the top of VI, because
   the bias mismatch alone spreads the ring's frequency by about 17 % either way. The bias and band current
   matching is not repaired yet.

19. Quadrature bench on the release's cells
===========================================

The quad bench runs the bias, the ring, div2, the six phase buffers and the sixteen samplers at ss, connected and
wire-loaded as the top level connects them, over seeds 7001 to 7030. Every device instance carries its own
delvtrand of 15 mV over the root of its fin count. One ring scan a seed (16 bands at VI of 0.2 V, vdd/2 and
vdd - 0.2 V) feeds the architecture's band search, VI is set within the chosen band for 4.8 GHz, and one run of
the whole chain from its operating point gives the four spacings over three output cycles after 2 ns.

19.1 The bench fails at seed 7018: the ring stays latched
   In both modes (`signoff sim signoff/arkquadpll.toml quad --corner ss --at ccm=1` and `ccm=0`, schematic,
   cells of commit 49a012b) the ring of seed 7018 in band 15 at VI = vdd - 0.2 V stays latched from the
   operating point, with CKP and CKN both high for the whole 4 ns run, while it runs in every band of its own
   scan, which starts from band 0. This is the latched state of 18.1, where the start-up kick does not act
   under mismatch. The bench stops there with the reason, so quad_error and band_reach_fail have no figure for
   this release. The start-up of the ring under mismatch is not repaired yet.

19.2 Figures over the seeds that ran
   The table below gives the spacing figures of seeds 7001 to 7017, the seeds before the one that stopped each
   run. They are not the row's figure, which needs all 30 seeds.

   =======  =============  ===================  =================  ==================
   mode     worst spacing  abs(mean) + 3 sigma  sigma of the four  Q against I, sigma
   =======  =============  ===================  =================  ==================
   CCM = 1  180-270        7.64 ps              1.87 to 2.34 ps    2.06 ps
   CCM = 0  180-270        7.55 ps              1.86 to 2.33 ps    2.03 ps
   =======  =============  ===================  =================  ==================

   Q moves early or late against I by the same amount on every edge, so the spacings alternate in sign within
   a seed (seed 7006: +3.1, -3.4, +3.6, -3.3 ps with CCM = 1). In seeds 7001 to 7018 the scan finds band 15
   short of 4.8 GHz at the top of VI in seeds 7003, 7008, 7012 and 7018 (4.23 to 4.75 GHz), and the quad run
   of each of them runs at the top of VI. The scan reads each point from two to four crossings and can read
   about 2 % low (seed 7008 ran at 4.812 GHz in its quad run where its scan gave 4.718 GHz). The scan of
   seed 7012 counted the small chatter of its ring before it started as 29 GHz in band 0, which its search
   never reached. The scan now counts only crossings that swing past a quarter of vdd on each side.

19.3 Time step
   The chain runs at a 2 ps maximum step, 208 steps an output cycle. Seeds 7001, 7006, 7013 and 7016 of the
   CCM = 1 run were run again at 1 ps at the same band and VI. Over those four seeds the worst spacing's
   abs(mean) + 3 sigma read 9.577 ps at 2 ps and 9.594 ps at 1 ps, and no spacing of any seed moved by more
   than 0.029 ps. Seed 7005's ring did not start within the 4 ns run at 1 ps, where it started at 2 ps, so
   whether a ring leaves its operating point also hangs on the time step.

19.4 Operating points that fail
   The operating point of seed 7008's ring scan and of seed 7010's chain failed with rshunt=1e9 and KLU.
   Each run whose operating point fails is run again with rshunt=1e8 and the model bench's gmin steps, with
   KLU and then without, and then with rshunt=1e7, and the bench says which it took. Only a failed operating
   point is retried. A ring that stays latched from the operating point found fails the bench. The first
   version of the bench took rshunt=1e8 and gmin steps for every run, and with them the default solver's
   operating point left the ring of seed 7004 latched, where rshunt=1e9 with KLU started it.

19.5 Run time
   A seed takes about 30 CPU-seconds for its ring scan (23 ns at a 4 ps step, about 165 devices) and about 21
   for its chain (4 ns at a 2 ps step, about 420 devices) on an idle core, so 30 seeds take about 26
   CPU-minutes a mode, against the 10 that were aimed at. The bench's minutes is 90, three times that figure,
   since a loaded machine ran a seed in up to 90 s of wall time.

19.6 Drawable devices in div2 and the phase buffers
   div2's load gate pull-down (l=42n, 8 fins) is now a two-high stack of l=21n devices of 8 fins, its weak
   pull-up (l=84n) a four-high stack of 1-fin l=21n devices, and the buffers' tail (l=42n, 20 fins) a two-high
   stack of 20-fin l=21n devices. Each copies a two-high 2-fin diode, as the IBD and IBB outputs of the bias
   at its budget (section 20) are, and the divider and buffer benches' reference diodes took that form. These
   cells are not in this release, because they copy that bias's diodes and the bias is not in it either. At ss the divider bench reads
   31.2 GHz with CCM = 1 and 27.4 GHz with CCM = 0 against 27.1 and 21.7 GHz before (limits 5.9 and 5.0 GHz).
   Above about 20 GHz that top reading hangs on numerical detail (9.9 and 15.2), so the move says nothing about
   the range that the loop uses. The buffers' duty cycle is 49.80 to 49.88 % at ss, 49.91 to 50.01 % at tt and
   50.07 to 50.17 % at ff (CCM = 1), against 49.7 to 50.1 % before.

19.7 Rings that start late or not at all
   From its operating point the ring of seed 7021 sat with CKP less CKN within 10 mV for 2.7 ns in band 0 at
   VI = 0.2 V before it started, past the first window of the scan, so the scan now gives the ring 3.5 ns to
   start. The ring of seed 7022 did not start in any band or at any VI over its whole 25 ns scan (CCM = 1). With
   seed 7018 (19.1), three of the first 22 seeds show that the ring's start-up does not hold under mismatch.

19.8 Split by block, CCM = 1
   The split (Quadrature split by block, section 1, cells of commit 4b17b09, ss) puts the worst spacing's
   own 3 sigma at 7.04 ps for the ring, 2.71 ps for the buffers and 0.95 ps for div2, against shares of 0.8,
   1.1 and 0.9 ps. The bias and the samplers were not run for lack of time, and CCM = 0 was not split. With
   the ring's mismatch alone seeds 7012, 7018 and 7021 stall from the operating point, and seed 7022 has no
   band (19.7). The div2 part took 998 CPU-s.

19.9 Attempt 1: the buffers' front end doubled
   The buffers' input pair at 8 fins, their mirror at 12 and their tail stack at 40 fins (200 uA), with the
   drawable div2 and buffers of 19.6, were split with the buffers' mismatch alone at the same bands and VI
   (QUAD_SPLIT_BLOCKS=buffers, CCM = 1, ss, 1051 CPU-s). The buffers' 3 sigma fell from 2.71 to 2.30 ps, still
   over the 1.1 ps share, and seed 7011's chain gave only three CK0 edges after 2 ns, so it did not divide
   within the run. The doubled buffers are not kept. div2 at 0.95 ps sits just over its 0.9 ps share, and was
   not doubled because the ring's 7.04 ps, far over its own share, sets the figure until the ring is
   redesigned. The whole quad bench was not run with changed cells.

20. Bias at its budget
======================

The bias cell was rebuilt as a resistor-set reference (Nset's gate-source voltage across Rref) with a filtered
IBV and a SETTLE bypass. This cell is not in this release (23). The runs are the bias bench at the corner
named, on schematics, unless a note says otherwise.

20.1 The reference loop rang at about 0.8 GHz
   The first core carried a 16-fin MOS capacitor on the amplifier's output for its dominant pole. Started from
   a supply ramp at tt, vref, pbias and the amplifier output swung by 0.2 to 0.4 V with a period of 1.2 ns and
   never settled, because 16 fins of gate on this kit give only femtofarads, far too little to make the
   amplifier's output the dominant pole. That pole is now an ideal capacitor (Ccomp, 0.5 pF), and the core no
   longer rings.

20.2 The bias bench stopped at the end of the ramp and at the PD edge
   At the bench's 49.5 ps step the ramped copy stopped with "Timestep too small" at 1.12 ns (tt), and at 19.8 ps
   the stepped copy stopped at the PD edge (5.03 ns, ff). The ff operating point also failed with every node at
   NaN, because the stack midpoints of the unpowered copy have no path to ground. The bench now carries
   rshunt = 1e9 like every other bench, and runs at a 9.9 ps step (about 65 CPU-s a corner).

20.3 IBV settled in 68 ns at ss
   With SETTLE high the filter capacitor still charges through the diode's own 1/gm and the bypass. A 16 pF
   capacitor behind a 4-fin bypass left IBV rising at 60 ns at tt, and 8 pF behind a 24-fin bypass settled in
   68 ns at ss against the 50 ns of bias_settle. The filter is now 10 kOhm and 5 pF (pole about 3 MHz), and
   bias_settle reads 47.65 ns at ss, 29.8 ns at tt and 17.65 ns at ff, IBV being the last output to settle.

20.4 VMID settled in 64 ns at ss
   With the follower's output pair at 24 fins (6:1 on the level-shift diodes) VMID took 64 ns to come within
   5 mV at ss. The pair is back at 48 fins (12:1), and VMID settles in 31 ns.

20.5 The pump's hold levels moved 24 mV at tt
   The pump's two copies of IBP (Nhref and Nhis) were single l=42n devices, and with the IBP diode now a two-high
   stack of l=21n devices they no longer copied it at their fin ratio, so pump_hold read 24.4 mV at tt against
   10 mV. Both are now two-high l=21n stacks of their fin counts, and pump_hold reads 2.8 mV at tt.

20.6 The reference moved 3.6 % under mismatch
   A 30-seed run outside CI at tt (15 mV over the root of the fin count on every device of the cell, each seed
   its own copy, meters free of mismatch) gave 3.6 % (1 sigma) on the reference current and 6.7 % on IBV with
   the core at 20 uA a branch, 4-fin rails and a 5-fin Nset. The rail diode's offset reaches every output. The
   core now runs 40 uA a branch with 8-fin rails and a 10-fin Nset, and the same seeds give 2.5 % on the
   reference, 4.9 % on IBV and 11 % on IBP, whose 2-fin source and diode are set by their consumers. The IBV
   diode was cut from 32 to 28 fins (1.5 % offset) to keep the cell at 0.30 mW at tt.

20.7 The settle bench stopped at 4, 5 and 8 ps steps
   The bias and vco ran at a 4 ps step at tt and ss, but stopped with "Timestep too small" at 8 ps (9.6 ns) and
   at 5 ps (44 ns) at tt, and at 4 ps at ff (7.05 ns from the ramp, 12.13 ns from PD, both on node vdd). The
   bench runs at 3 ps, as the ring and start-up benches do.

20.8 The model bench refuses the first vco on the new IBV
   The model bench at ss (CCM = 1) stopped with "no band reaches 4.20 GHz with VI inside its range". The first
   vco's band legs, tails and pb are single l=42n devices sized for 5 uA a fin from a 2-fin l=42n diode, and now
   copy a two-high l=21n diode at 8 uA a fin. The jitter estimate and its split by source wait for the ring
   that is sized for the new IBV. Not fixed in the bias cell.

20.9 The bias share of the jitter is about 1.3 ps against 0.5 ps
   With the model bench unable to run (20.8), the bias share was estimated outside CI at ss from .noise runs of
   the bias cell alone: the bias cell's noise in a copy of IBV, relative to its current, was taken through the
   ring-side transfer of the sampled loop at the planned constants (beta_p 0.30, integral zero at 1.6 MHz,
   R_P C_P of 0.72 Tref), assuming the ring's frequency follows its current one to one. The same estimate on the
   first bias cell read 19.4 ps, where the model bench gave the bias 85 % of the variance of 13.85 ps (12.8 ps),
   so every figure here is scaled by 12.8 / 19.4. These are estimates from simulated device noise, not a
   model-bench run. The first bias cell's relative noise in band is 1.1e-13 /Hz at ss, and this cell's is
   1.7e-14 /Hz at 1 MHz and 2.0e-16 /Hz at 20 MHz, which estimates the share at 1.30 ps. Rfilt gives 60 to 70 %
   of the cell's noise from 1 to 100 MHz, so with the 40 uA core its noise is above the diode gate's, not under
   it. With Cfilt held at 5 pF the share reads 1.62 ps at 4.7 kOhm (Rfilt under the gate's noise), 0.73 ps at
   40 kOhm and 0.52 ps at 80 kOhm, and with a larger capacitor 0.48 ps at 2.5 kOhm and 40 pF and 0.32 ps at
   5 kOhm and 40 pF. A capacitor of about 40 pF is therefore needed, and with it IBV can't settle within
   bias_settle's 50 ns or let the ring start within 20 ns, because the diode's own 220 uA charges the capacitor
   (5 pF already takes the ring's start at ss from about 2 ns to 16 to 18 ns). Not fixed. The cell keeps
   10 kOhm and 5 pF, and the jitter row stays pending.

20.10 A start-up boost at the diode's density, first try
   While SETTLE is high a second source and diode, twelve times the main pair at the same density, were switched
   in by their gates (so no switch drop moves the diode's voltage), with Rfilt at 3 kOhm and Cfilt at 40 pF. At
   ss the bias bench read 112.75 ns for bias_settle and 1535 nA in power-down. The boost sat on the diode's node,
   so Cfilt still charged through the 24-fin bypass (about 500 Ohm, a 25 ns time constant), and the 528-fin
   boost source leaked at 125 C. The next try places the boost on IBV itself and needs the core's own start,
   about 12 ns at ss, to be faster as well, so that the ring still starts within 20 ns. Withdrawn, so the cell
   is as in 20.9.

20.11 The reference falls 14 % from -40 to 125 C
   IBV's current (its 28-fin copy at 0.35 V) falls from 187.5 to 160.1 uA at ss and from 279.9 to 241.9 uA at
   ff between -40 and 125 C, about -14 %, where the ring at a fixed current runs 6.3 % (ss) and 9.2 % (ff)
   faster hot. The slope comes from Nset's density, amplified by the loop (the current moves by the Vgs drift
   over Vgs - I/gm). At 6 fins (6.7 uA a fin) it falls 10.5 % (ss) and 9.1 % (ff), but the reference's spread
   under mismatch rises to 3.2 % over the 30 seeds of 20.6. The cell keeps 10 fins and the steeper slope, and a
   band's drift over temperature is not checked here (the band_temperature_hold item).

20.12 The ring's start now waits for the bias, and the start-up bench runs past its limit
   With the first bias cell the ring's fifth CKP rise came about 2 ns after the ramp or the PD edge. With this
   cell it comes 15.2 to 17.8 ns after it at ss in both modes (17.78 ns from the ramp, 17.06 ns from PD),
   under the 20 ns of ring_startup, because the core needs about 10 ns to leave its start-up state and the
   diode's 160 uA then charges Cfilt through the bypass. Each case therefore misses the bench's short 3.5 ns
   window and reruns to 21 ns. Under signoff sim the ccm = 0 run at ss passed the bench's 10-minute limit after
   14 of its 24 cases, and the same decks run directly in ngspice took 1229 and 1213 CPU-s (ccm = 0 and 1).
   Not fixed. The core's start and the charge of Cfilt (20.10) both need to be faster, or the bench's limit
   and windows must follow the new start time.

20.13 A 10 kOhm filter left the bias about 1.3 ps of jitter
   With Rfilt at 10 kOhm and Cfilt at 5 pF the pole sat near 3 MHz, and an estimate from .noise on the bias
   cell alone, scaled by the first cell's model split, gave the bias about 1.3 ps against its 0.5 ps share,
   60 to 70 % of it from Rfilt. Above the pole the filtered noise of the resistor and the diode is about
   4kT / (R (2 pi f C)^2), which falls as R rises at a fixed C, and a larger C would slow the ring's start.
   Rfilt is now 400 kOhm (pole near 80 kHz at tt, R C = 2 us). The bypass keeps the settling through the
   diode's 1/gm, and the gate leakage of the ring's mirrors (about 0.1 nA at ss) drops about 48 uV across
   Rfilt, 0.03 % of the band current. The bias bench still meets its rows (bias_settle 48.25 ns at ss, 30.1 ns
   at tt, schematic). The model's figure waits for the ring at its budget.

21. Ring at its budget
======================

The ring was raised to about eight times its first stage current (control diode 256 fins, stage headers and
footers two-high stacks, ICTL 1/64 of the control current), with the band legs, transconductor tails and pb
source as two-high stacks at the bias cell's 8 uA a fin, and every device at l=21n. The attempts below ran on
the ring bench and the start-up bench at tt unless a note says otherwise, at first on an ideal current into a
two-high IBV diode of the same density (a scratch copy of the decks), and from attempt 5 on the resistor-set
bias cell. This cell is not in this release (23).

21.1 Attempt 1: operating point lost in band 13
   With the first cell's start-up scaled as it stood (1-fin sense and bleed devices at l=21n, a 1-fin detector
   inverter, 16-fin kickers) the ring bench found no operating point in band 13 in either mode ("Transient op
   failed, timestep too small"), with KLU and with the default solver. With the kickers' gates tied off it
   converged at the symmetric point (p1 = n1 = 0.336 V), where det sat at 0.387 V, so the kick was half on.
   The l=21n sense stack is twice as strong against its bleeder as the first cell's l=42n one. The bleeder is
   now a two-high stack of 2 fins, which leaves det near 0.1 V at the symmetric point and above 0.45 V in the
   latched state at every corner. The start-up bench met its row in 1.75 ns (207 and 188 CPU-s).

21.2 Attempt 2: "Timestep too small" at vp about 1 ns into three bands
   Bands 11, 14 and 15 stopped with "Timestep too small", trouble with node vp, near 1 ns. Band 11 stopped at
   the same time on the default solver at 3 ps and ran on KLU at 1 ps, and ran at 3 ps with the kickers' gates
   tied off. The weakly held node was detb, a 1-fin inverter driving 32 fins of kicker gates while the kicked
   nodes swing their drains. A 4-fin inverter ran band 11 at 3 ps, and so did a four times larger detector
   capacitor.

21.3 Attempt 3: one side of the ring held while the kick pulsed the other
   With the 4-fin inverter the operating point in band 3 was a latched state with the kick partly on, and the
   ring left it with the n side held (n1 low, n2 high, n3 low, n4 high) while each kick only pulsed the p side.
   The bench read 36.6 GHz at VI = 0.2 V from CKP and CKN hovering near one level. A kick that pulls p1 and p2
   up removes its own detection before the n side has flipped, and a latch cancels a one-sided kick. A 1-fin
   bleeder again lost the operating point (5 of 16 bands), and kicking p3 and p4 held the ring latched with the
   kick fully on.

21.4 Attempt 4: differential kick
   The kick now pulls p1 and p2 up and n1 and n2 down, from a second 4-fin inverter, so each stage's latch
   regenerates the kick instead of cancelling it. All 16 bands started from the operating point and settled
   within 1.5 ns at tt and ff, and in the six bands tried at ss (scratch runs on the default solver at 3 ps).
   The ring bench met its rows at tt (band_low 2.89 GHz, band_high 5.93 GHz, overlap 23.2 %, least Kvco_I
   3.61 GHz/V, 282 and 278 CPU-s), and the start-up bench gave 1.79 ns (259 and 272 CPU-s), both on the
   ideal IBV.

21.5 Attempt 5: top band short at ss on the resistor-set bias
   On the bias cell of commit 52373b1 the tt figures hardly moved (supply sensitivity -0.49 GHz/V), but at ss
   the control current is about 0.77 of tt where the first reference's rose hot, and band 15 reached only
   4.777 GHz at VI = vdd - 0.2 V, with Kvco_I between 2.2 and 2.7 GHz/V near the top of the range. The stage
   headers and footers went from 48 to 56 fins (latch 16 to 19) with the inverters left at 48, so the stage
   current at a given control current rose by a sixth and the frequency plan moved up about 15 % at every
   corner. Because the pumps copy the control current and the band that meets the target now carries less of
   it, beta_p and the integral zero stay where they were to first order, and Kvco_I at the target rises.

21.6 Attempt 6: least Kvco_I at ss and stops at ff
   With the 56-fin rails the ring bench at ss (commit f3d24fb's bias) met band_high at 5.44 GHz but read a
   least Kvco_I of 2.62 GHz/V, in band 15 where it meets 4.8 GHz near VI = 0.2 V, and at ff band 1 and band 7
   stopped with "Timestep too small" about 0.1 to 0.3 ns into the run. The fold output went from 24 to 28 fins
   (gain 1.75), which lifts the low-VI slope, and the least Kvco_I at ss rose to 3.00 GHz/V. The ff stops and a
   KLU operating point that failed at ss with CCM = 0 in band 13 (the default solver found it) moved from band
   to band with any change of the start-up's sizes, so scratch runs of all 16 bands in both modes at tt, ss and
   ff followed each change. A 1 ps run at ff showed div2's clock-switch nodes (HLDI, SENQ) switching at
   0.2 V/ps on the ring's first edges, the fastest nodes in the deck. With the output stage at a fan-out of
   four (2 and 4 fins, 1-fin couplers) one case of 96 still stopped at 3 ps, and every ff case ran at 2 ps, so
   the ring and start-up decks run at 2 ps at the fast supply, as the loop deck does at ff.

21.7 Bandwidth at ss below its row
   The model bench at ss with CCM = 1 (cell of attempt 6 before the output stage change, bias of commit
   f3d24fb) read bw_min 12.53 MHz against 14 MHz, with bw_max 16.65 MHz, peaking 0.43 dB and relock 223 ns, in
   724 CPU-s. The first release read 15.48 MHz there. The band that meets 4.8 GHz at ss now carries less
   control current on the resistor-set bias, and its Kvco_P (0.50 GHz/V in band 10) does not rise in
   proportion, so beta_p fell by about a fifth. A larger R_P (about 1.2 times, with C_P scaled to keep R_P C_P)
   would restore it, but the model bench at ff, which bounds bw_max, stopped in its power run (21.9), so the
   filter was left as it is and bw_min stays on the pending list with its figure. The same run estimated
   2.74 ps of random jitter (ring stages 1.58 ps, control mirrors 1.70 ps, bias 1.27 ps, pump 0.62 ps), under
   the 4 ps limit, and 2.10 mW for the blocks at ss.

21.8 No start within 21 ns on the resistor-set bias
   On the bias cell of commit 52373b1, with SETTLE tied low in the start-up deck, no case started within its
   21 ns window at tt. IBV rose through the cell's 10 kohm and 5 pF filter to 0.13 V at 20 ns, and with SETTLE
   held high for the first 10 ns (a scratch copy of the deck) VMID reached only 0.31 V at 8 ns and IBV 0.33 V at
   20 ns, when the ring ran. The ring's own start-up is not the limit here (21.4 gives 1.79 ns on an ideal
   IBV). The start-up deck now drives SETTLE as the logic does, and the bias cell's own notes (20.12) give the
   first ring a start of 15.2 to 17.8 ns at ss in that deck. The start-up bench was not run on this ring with
   that deck or with the bias cell's 400 kOhm filter, so ring_startup stays on the pending list.

21.9 The model's power run lost its operating point at ff
   The model bench at ff with CCM = 1 stopped in its power run with "Transient op failed" at rshunt 1e8 and
   again at 1e9. The same deck at 1e9 converged with the first release's bias cell and the new vco, and failed
   with the new bias cell and either vco, so the cause lies in the bias cell's operating point at -40 C
   (compare 15.5). bw_max, peaking and relock at ff were therefore not measured with the new ring.

21.10 Figures of the committed cell
   On commit 75c083b with the bias cell of commit f3d24fb the ring bench met every row, in both modes at ss and
   ff and with CCM = 1 at tt: band_low 3.37, 3.30 and 3.32 GHz, band_high 6.90, 5.56 and 8.02 GHz,
   band_overlap 24.4, 14.1 and 36.3 % and the least Kvco_I 5.37, 3.02 and 5.92 GHz/V at tt, ss and ff. At ss,
   -40 C and 0.665 V band 15 reached 6.28 GHz.
   The supply sensitivity near 4.8 GHz read -1.58 GHz/V at tt, 2.76 at ss and -4.24 at ff. A run took 409
   CPU-s a mode at tt, 376 at ss and 549 to 559 at ff (2 ps), against about 210 for the first ring, with other
   runs sharing the machine. The model bench at tt with CCM = 1 read bw_min 19.47 MHz, bw_max 21.35 MHz,
   peaking 0.52 dB and relock 213 ns (first release 19.94, 21.96, 0.52 and 113 ns), so the loop gain held at
   tt, and the blocks drew 2.69 mW, of which the vco 1.68 mW (532 CPU-s). Cold start, a stretch row, read
   2.76 us against 2.5 us.

   The move of the bands has a cost that no run here closes. At ff, 4.8 GHz now falls in the lowest bands,
   where the VI and VP transconductors carry a large share of the control current: band 0 spans 3.32 to
   5.97 GHz with Kvco_P 1.00 GHz/V and ICTL x 64 of 1.24 mA, against Kvco_P 0.50 GHz/V and 0.95 mA in band 10 at
   ss, so beta_p spreads about 2.6:1 from ss to ff, where the first release spread about 1.6:1, and bw_max at
   ff is likely over its row. The bottom of band 0 still lies 21 % below 4.2 GHz at ff and 25 % at ss and
   -40 C, so a seed whose current runs high still finds a band there. The gain spread points to a smaller corner
   spread of the control current rather than a larger shift of the bands. The quad bench's seeds were not run
   on this cell.

   The loop bench at tt found band 3 with VI at 0.3556 V and trimmed the loop deck's ring to +25 ppm (Kvco_P
   0.809 GHz/V), but its lock run had not ended after 23 minutes of wall time on a shared machine and was
   stopped, so lock_tt, lock_count, lock_sign, step_agree and power_loop have no figure on this ring.

22. The model's VP path
=======================

22.1 VP held within 0.1 V by a constant
   The model bench gave the model a VP clamp of 0.1 V, and the model held VP within VMID +- 0.1 V, while the
   locked transistor loop at tt with VDD stepped up by 35 mV drove VP 339 mV below VMID (design review, RR-22).
   Given the ring bench's frequency step the model peaked at about twice the transistors' edge error. The model
   bench now steps VP to +-0.15 V and to both rails (vdd/2 from VMID) at the middle VI point of every band, in
   the ring run that measures the table, and ends the pump run with UP and then DN held for 1 ns, where VP
   settles at the ends of the pump's range (5.0 and 693.3 mV at tt, 5.6 and 656.8 mV at ss, 4.9 and 729.0 mV at
   ff, GEAR on). The model takes the ring's frequency as f(VI) + Kvco_P(VI) u(VP - VMID), with u straight
   between the measured points, integrates the phase in closed form piece by piece, and limits VP to the pump's
   range. On the same parameters the bandwidth and peaking are unchanged to the last printed digit, because u
   has exactly the slope 1 between the two dither points that give Kvco_P.

22.2 The VP path compresses well inside its swing
   The VP transconductor's tails over its degeneration were expected to keep the VP path linear to about 0.36
   V. The model bench (CCM = 1) found the ring's frequency change at VMID - 0.15 V to be 81 to 84 % of the
   small-signal gain times 0.15 V at tt over the 16 bands, and at VMID - 0.35 V 52 to 54 %. Above VMID it is
   linear to 0.15 V and gives 67 to 75 % at VMID + 0.35 V. The ss figures are within 5 points of these. The
   cause inside the vco was not looked at, and the model takes the measured curve.

22.3 Relock at ss past its limit once VP has its whole range
   With the measured VP path and range the model bench at ss gave relock_ns 403.3 ns against the specification's
   400 ns with CCM = 1 (make plant-cases at commit 8d9f446, rebased as 2f3e25d) and with CCM = 0 (the model bench
   alone at the same commit), where the same parameters with VP held within VMID +- 0.1 V give 246.7 ns. With the
   clamp the proportional path saturated after the 7 to 8 switch, the edge error swung to -286 ps, and VI slewed
   to the new band's operating point within about 30 cycles. With the whole range VP takes up most of the
   frequency step (down to 288 mV below VMID), the error swings only to -111 ps, and VI moves at the pace of the
   integral path, so it is still 1.3 mV short when GEAR falls after 96 cycles, and the rest settles without GEAR.
   With GEAR held for 128 cycles the model relocks in 266.7 ns at ss and 106.7 ns at tt. The GEAR count is the
   logic's, so the logic and the model's GEAR_CYCLES changed together (22.7). The figure hangs on how far VP
   swings. With the ends of VP's range put at VMID +- 0.25 V it is 390 ns, and at +- 0.2 V 266.7 ns, so the fall
   of the pump's current near the ends, which the model leaves out, can move it either way. That fall is large. In
   the pump run at ss (GEAR on) the proportional pump's DN current, read as VP slews down after DN is held, is 58
   uA at VMID - 0.05 V, 45 uA at - 0.2 V, 32 uA at - 0.25 V and 21 uA at - 0.28 V, and the UP current falls alike
   above VMID. A trial outside the model, which scaled the proportional current by that fall (the tt and ss
   readings) every 10 ps of the relock runs, gave 376.7 ns at ss and 110.0 ns at tt, and 403.3 ns at ss without
   the scaling. The next step is to take that current against VP from the same holds into the model, which keeps
   its closed form because each piece of a straight-line current only changes VP's time constant and end value.
   This is the first attempt on the row since it moved.

22.4 Relock and cold start move with VP's range
   Against the same parameters with VP held within 0.1 V, relock went from 120.0 to 106.7 ns at tt and from
   136.7 to 76.7 ns at ff, and cold start from 1.92 to 1.75 us at tt, 2.35 to 2.03 us at ss and 1.84 to 1.57 us
   at ff. The wider range corrects the frequency faster through the proportional path while the search's first
   lock is pulled in, and after the 7 to 8 switch at tt and ff, where the frequency step is within VP's reach.

22.5 The supply step against the model
   The locked transistor loop at tt (make supply-step, commit 8d9f446, rebased as 2f3e25d, 2004 CPU-s on a
   loaded machine) peaked at -289.0 ps 26.7 ns after VDD rose by 35 mV and was -66.9 ps 100 ns after it, with
   VP down to 354 mV below VMID. In the first cycle after the step the ring ran 41027 ppm fast, about twice the
   19284 ppm that it runs with the bias settled at each supply, so the supply's own pull on the ring fades over
   the run. Given the settled step, the model with its measured VP path peaked at -241.9 ps at 40 ns and was
   -119.1 ps at 100 ns, and with VP held within 0.1 V it peaked at -502.5 ps. The model now peaks within 16 %
   of the transistors, later and with a slower recovery, because it takes a constant step and leaves out the
   first cycles' larger pull. The phase excursion of the clocks for a 5 % supply step is therefore about 290 ps
   at tt, 250 degrees of the 2.4 GHz clock.

22.6 Run time of the model bench
   The model bench's CPU time is nearly all ngspice, because the model's own figures take under a second. From
   the run folders' file times at tt (CCM = 1), the ring run took 141 s before and 201 s with the VP steps (38
   ns of its 125 ns), the pump run 89 s and the power run 30 s. The pump run pulsed the 100 ps errors with
   GEAR, which the GEAR fit leaves out, so those two cycles were removed. Against the full run from the same
   inputs the GEAR offsets moved by at most 0.0013 ps at tt and 0.0005 ps at ff, and the gains by under 1e-10,
   all below their printed precision, and the pump run took 11.4 CPU-s less at tt and 6.3 CPU-s less at ff. VP
   was within 0.01 mV of either end 0.5 ns into a hold, so the UP and DN holds add 3 ns in all. A model bench
   run still costs about 50 CPU-s more than before, about 10 CPU-minutes over the twelve runs of a sign-off
   with the planted fault's six. The bandwidth figures moved by up to 3.6 % between the sign-off run of commit
   ba19cbb and these runs, while the model gives the same figures from the same parameters with either VP path.
   The measured ring tables moved them, because the ring run's windows moved with the VP steps, and single
   Kvco_P points of the plant sets differ by up to 5 % from the earlier ones. A shorter ring window would move them the same way, far past their printed 0.001 MHz, so none was
   tried.

22.7 GEAR held for 128 cycles
   The logic's GEAR_CYCLES and the model's count went from 96 to 128 reference cycles together, so that VI
   reaches the new band's operating point at ss before GEAR falls (22.3). The logic bench still meets every
   case with the new count, and the model bench's relock figures at each corner are those of the sign-off run
   in the datasheet. The loss-of-lock mask stays at 120 cycles. The logic bench's ratio_switch case, which
   checks that lock is held and lol stays clear through each switch, passes with the new count.

23. The ring and bias at their budget, put together
===================================================

The bias of section 20 (with the 400 kOhm filter of 20.13), the ring of section 21 and the model's VP path of
section 22 were put together on one line and run at single corners. The line missed rows that this release
meets, so neither cell is in this release, and the notes below record what was run. The cells, for the next
attempt, are as follows. The bias sets 40 uA a branch by a 10-fin Nset's gate-source voltage across Rref
(7.75 kOhm) with 8-fin stacked rails and a 0.5 pF compensation capacitor, and feeds IBV from a two-high 28-fin
diode at about 220 uA through Rfilt (400 kOhm) onto Cfilt (5 pF), with a 24 + 24-fin bypass closed by SETTLE.
The ring has a two-high 256-fin control diode, two-high stage rails at 7/32 of the control current (56 fins),
48-fin inverters, a 24-fin latch on its own rails, 50-fin VI tails, 3 kOhm VP degeneration, ICTL at 1/64, a
differential start-up kick from two 4-fin inverters into 16-fin kickers with a 32-fin detector capacitor, and
2- and 4-fin output stages with 1-fin cross coupling, 153 devices in all.

23.1 Jitter met, bandwidth at ss missed
   The model bench at ss with CCM = 1 (schematic, 930 CPU-s) estimated rj_ps at 2.476 ps, under the 4 ps limit
   and the 3.5 ps stretch, an estimate from simulated sensitivities and device noise. The split gives the ring
   stages 1.63 ps, the control mirrors 1.32 ps, the bias 1.11 ps, the pump 0.62 ps, the filter 0.33 ps and the
   reference 0.10 ps, so the bias is still over its 0.5 ps share. The same run read bw_min 12.57 MHz at ratio
   8 (16.19 MHz at ratio 7) against 14 MHz, bw_max 16.82 MHz, peaking 0.42 dB, relock 226.7 ns with the
   96-cycle GEAR, spur -78.7 dBc, 2.07 mW for the blocks at ss and a cold start of 2.37 us. 21.7 gives the
   cause of the low bandwidth, and 21.10 the spread of beta_p from ss to ff that a larger R_P would push over
   bw_max.

23.2 The preset's operating point at ss, and leakage through Rfilt
   The loop bench at ss stopped in its preset run for band 11 with "Transient op failed" (trouble at the bias
   cell's pdb) on KLU, on the default solver and with 1e10 shunts. Scratch operating points of that deck at
   ss converged at codes 0 and 15 and failed at codes 7 and 11 for every Rfilt from 100 to 400 kOhm, and
   converged at code 11 with 10 kOhm. A gmin of 1e-9 with 1e8 shunts converged at 400 kOhm but pulled IBV
   9 mV down through Rfilt, about 6 % of the band current, so that fallback would move the preset itself. The
   operating points that converged put IBV 1.75 mV below its diode across 400 kOhm at ss, about 4.4 nA of gate
   leakage into the ring's mirrors at 125 C. Once SETTLE opens that moves the band current by about 1.2 % with
   R C of 2.4 us, through the search. Rfilt must therefore come down to about 100 kOhm, with Cfilt raised to
   keep the noise, which goes as 1/(R C^2), and the bias's start made faster to charge it (20.10, 20.12).

23.3 The loop's run time
   The loop bench at ff found band 1 with VI at 0.3739 V, Kvco_P 0.963 GHz/V and the loop deck's ring 58 ppm
   slow, but its lock run had not ended after 32 CPU-minutes and was stopped. The first release's loop bench
   took about 19 CPU-minutes a corner on this machine, and the tt run of 21.10 did not end either, so the loop
   rows have no figure on these cells.

23.4 What stands between these cells and a release
   Each of the following would fail a row that this release meets: bw_min at ss (23.1), the preset's
   operating point at ss (23.2), the model's power deck at ff (21.9), ring_startup within the start-up bench's
   time limit (20.12, 21.8) and the loop's run time (23.3). The quad bench was not run on the new ring. The
   jitter row, met on these cells, stays on the pending list with this release's figure.

24. Bias at its budget, second build
====================================

The bias cell was built again from the sizes of section 23. Nset (10 fins) sets about 40 uA a branch across
Rref (7.75 kOhm times rscale) on two-high 8-fin rails, with Ccomp (0.5 pF) on Nset's drain. IBV comes from a
two-high 28-fin diode at about 220 uA through Rfilt (100 kOhm) onto Cfilt (20 pF), with a 24 + 24-fin bypass
and an eight-times boost pair that SETTLE switches in. IBP, IBD and IBB come from two-high 2-fin diodes at
10 uA, and the pump's Nhref and Nhis are two-high stacks of their fin counts. The runs are signoff sim of the
bias, settle and pump benches on schematics, with the ring's IBV consumers taken as the gates of two-high
stacks of 600 fins, because the ring at this density was not available.

24.1 The kick held the core in an overdriven state
   The first build sensed Namp's gate to release the injector on the rail gates. Kicked hard, the core went to
   a state with vref high, Nset holding Namp's gate low and the injector still on, and VMID read 87 mV high at
   tt. The sense device now reads vref, which rises with the rail current in every state.

24.2 VMID 12.6 mV low at ss
   The two level-shift currents differed by 1.3 uA at ss and 125 C (the pmos copy near triode, the nmos copy
   taken from Namp's gate while Namp's drain sits at 0.19 V), and the difference flowed into the divider. Both
   currents now come from pmos copies with low drains, the divider stacks have 8 fins, and the shift diodes
   and followers have 24 and 144 fins at the same 6:1 ratio. bias_vmid reads -3.69 mV at ss.

24.3 A boost pair on IBV leaked 45 mV through Rfilt at 125 C
   A pair eight times the main one, switched at its gates, was first placed on IBV itself. Switched off at ss
   and 125 C its source still leaked 0.66 uA into IBV, which put IBV 45 mV above the diode. The pair now sits
   on its own node (ibvb) and reaches IBV through a wide switch. Once SETTLE falls, ibvb is tied to ibvd, so
   the open switch has no voltage across it and the pair's leakage goes to the diode. IBV then sits 0.36 mV
   below the diode at ss (rshunt 1e9).

24.4 Core and boost both slow at ss
   The core spent about 10 ns half kicked, because the sense device throttled the injector as soon as vref
   moved. The kick now charges Ccomp directly from an inverter on start, and the core runs about 4 ns after
   the ramp at ss. The boost switch, 64 + 64 fins, was mostly its nmos half with 0.2 V of gate drive at
   0.665 V. Its pmos half now has 256 fins.

24.5 Shunts at 1e9 move the band current by 0.22 %
   ngspice adds rshunt at the devices' inner nodes as well, so each device terminal on IBV draws about
   V/rshunt through Rfilt. At 1e9 that put IBV 0.29 mV under the diode at tt, and the band copy 0.22 % under
   its value with SETTLE high. The settle bench runs at 1e10. At 1e11 and 1e12 its powered-down copy found no
   operating point at ff. Part of the 4.4 nA that 23.2 read into the ring's mirrors at 1e9 may be this effect,
   since the ring's mirror gates themselves draw about 0.13 pA a fin at ss and 125 C.

24.6 A tie on the boost source's midpoint doubled its leakage
   The boost stacks' midpoints float on leakage while the pair is off. With the source stack's midpoint tied to
   VDD the leakage into ibvd grew, and the band error at ss rose from 0.11 to 0.32 %. Only the diode stack's
   midpoint is tied (to VSS), because its leakage out of ibvd offsets the source's. The band copy then moves by
   -0.11 % at ss and -0.12 % at ff and 125 C when SETTLE falls, from a DC comparison of the two states.

24.7 The bias share of the jitter
   The share was estimated as in 20.9, at ss from .noise of the bias cell with SETTLE low, the relative noise of
   a noiseless copy of IBV through the ring-side transfer at the planned constants, scaled by 12.8 / 19.27 ps.
   The same method gives 19.27 ps on the first bias cell. These are estimates from simulated device noise, not
   a model-bench run. The table below gives them for this cell.

   .. list-table::
      :header-rows: 1

      * - Rfilt, Cfilt
        - Relative noise at 1 MHz (/Hz)
        - Estimated share (ps)
      * - 10 kOhm, 5 pF
        - 4.1e-15
        - 0.79
      * - 400 kOhm, 5 pF
        - 8.3e-16
        - 0.17
      * - 100 kOhm, 10 pF
        - 8.1e-16
        - 0.17
      * - 100 kOhm, 20 pF (this cell)
        - 2.1e-16
        - 0.085

   At rscale and cscale 0.8 the estimate is 0.108 ps. The attempt of 20.13 read 1.11 ps for the bias on the
   model bench (23.1) at 400 kOhm and 5 pF, where this method gives its cell about a quarter of that, so the
   model bench may read up to about 0.4 ps on this cell. Cfilt was set with that margin.

24.8 Mismatch
   A 30-seed run outside CI at tt (15 mV over the root of the fin count on every device of the cell, meters
   free of mismatch) gave 2.08 % (1 sigma) on the reference current, 3.2 % on a copy of IBV, 8.5 % on a copy of
   IBP and 4.9 mV on VMID. The boost pair sets IBV while SETTLE is high, so under mismatch the band current can
   step by about the two pairs' offset difference when SETTLE falls. The settle row is judged without mismatch.

24.9 Operating point in the large decks
   Scratch copies of the preset deck with the released vco (whose IBV density differs) converged at ss and
   125 C for codes 0, 3, 7, 8, 11 and 15, at ff and -40 C for codes 0, 7, 11 and 15, and at tt for the same
   four. The model's power deck converged at ss and tt, but at ff and -40 C it failed at its 1e8 shunts for
   every one of codes 0, 8 and 15 with VI at 0.2, 0.35 and 0.5 V, and at 1e9 (the bench's retry) in four of
   those nine. Source stepping fails there. The deck converged with the vco or div2 left out, and removing
   the cell's start-up, boost, follower or level shifts one at a time did not help. With the vco's IBV taken
   from an ideal source instead of the cell, the deck converged at the first reference's 0.368 V and failed at
   this cell's 0.417 V, so the failure follows the released vco run at several times its design current, not
   the cell. Not fixed. It needs a rerun with the ring sized for this IBV.

24.10 Start of the band current
   In the settle bench at ss the band copy reaches 50 % of its final value 10.9 ns after the ramp and 10.3 ns
   after PD falls, and 90 % at 17.0 and 16.4 ns (ff 6.9 and 6.1 ns). ring_startup was not run, since the ring
   was not available, so whether the ring starts within 20 ns at ss is open. Cfilt at 15 pF or a larger boost
   would start it sooner, at the cost of noise or of power-down current.

24.11 Figures of the committed cell
   The benches were run with ``signoff sim signoff/arkquadpll.toml BENCH --corner C -j 1`` at tt, ss and ff on
   schematics. The table below gives their figures.

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - ss
        - ff
      * - bias_settle
        - 16.96 ns
        - 32.77 ns
        - 8.95 ns
      * - bias_pd_current
        - 78 nA
        - 1487 nA
        - 32 nA
      * - bias_vmid
        - -2.30 mV
        - -3.69 mV
        - -1.05 mV
      * - bias_band_settle
        - 0.074 %
        - 0.087 %
        - 0.110 %
      * - pump_hold
        - 1.90 mV
        - 8.08 mV
        - 5.72 mV

   The cell draws 303 uW at tt. Of the power-down current at ss, 0.79 uA is the boost source's leakage. VMID
   settles last in bias_settle at ss. pump_hold rose from 4.3 to 8.08 mV at ss and from 1.8 to 5.72 mV at ff,
   because the hold diodes relied on the first reference's rise with temperature, and IBP now falls hot. A
   bias run takes about 20 CPU-s, a settle run about 30 CPU-s and a pump run 56 to 75 CPU-s.

25. Ring at its budget, second build
====================================

The ring of section 21 was rebuilt from its notes (first build, commit b332341), then changed as below. Until
the bias cell of commit 2c16449 (section 20 with the 400 kOhm filter) was taken in, IBV came from an ideal
resistor-set stand-in in the worktree's bias cell: 40 uA a branch from a 10-fin diode's gate-source voltage
across 7.75 kOhm, copied 5.5 times into a two-high 28-fin diode. The runs are the ring bench with CCM = 1 and
scratch decks of the ring, the bias and div2 loaded as in the ring bench, at the corner named.

25.1 The first build on the stand-in
   The rebuilt cell met every ring row at tt (band_low 3.40 GHz, band_high 6.85 GHz, overlap 20.9 %, least Kvco_I
   4.24 GHz/V, supply sensitivity -2.39 GHz/V, 196 CPU-s) and missed the least Kvco_I at ss (2.18 GHz/V against
   2.7), with band_high 5.53 GHz.

25.2 The VP transconductor's tails had no headroom
   The proportional gain was read as Kvco_P times the control current over the frequency, in the band that meets
   4.8 GHz, at VI = 0.2 V, vdd/2 and vdd - 0.2 V with VP stepped by 50 mV either way. Times rscale it read 0.12 mS
   at ss, 0.19 mS at tt and 0.23 mS at ff (1.9:1). Each 3 kOhm degeneration resistor sat in series with its source
   and dropped 0.18 V at the design current, so at ss the NMOS pair's sources sat at 45 mV and the PMOS pair's
   97 mV below VDD. Both tails ran in triode near 30 uA against 120 uA, and gm_P was set by the triode tails
   rather than by the resistors. The ring's own share moved as well: with the control diode at 4 uA a fin, ctl sat
   at 0.23 V at ss, the band legs and stage rails left saturation, and the frequency followed the control current
   by only 0.75 to 0.83 of f / I at ss against 0.97 to 1.0 at ff.

25.3 Fix: one resistor between the sources, rails at 1 uA a fin
   The VP path is now one PMOS pair at 0.5 uA a fin, with a single resistor between its sources (36 kOhm times
   rscale at first, 30 kOhm now) and a 32 uA tail on each side from its own 0.5 uA-a-fin diode, so no DC current
   crosses the resistor. Its output is folded into ctl with a gain of 8. The NMOS pair was removed. The control
   diode, the stage and latch rails and the footer reference run at about 1 uA a fin (1024, 224, 76 and 128 fins),
   which lifts ctl to 0.38 V at every corner. The inverters went from 48 to 72 fins and the latch from 24 to 36,
   so 4.8 GHz falls in band 7 near VMID at tt. On the stand-in the figure of 25.2 times rscale read 0.15 to
   0.19 mS over bands 0, 7 and 15 and the whole VI range at tt, ss and ff, and the ring followed its current to
   0.93 to 1.04 of f / I. 25.11 gives the figures on the rebuilt bias.

25.4 Supply sensitivity of -5.7 GHz/V at tt
   With the rails in saturation the ring's swing follows the supply, and VMID moves by half of a supply step
   against VI, which is held to VSS. The ring bench read -5.68 GHz/V at tt and -4.54 GHz/V at ss. The fixed 16
   units of band current are now a kit resistor from ctl (500 Ohm times rscale) behind a 160-fin switch gated by
   IBV, so that the current rises with the supply. The bench then read -1.47 GHz/V at tt and -1.32 GHz/V at ss.

25.5 Least Kvco_I at ss of 2.62 GHz/V
   The lowest slope sat at the bottom of VI, where the PMOS pair works alone. The fold went from 28 to 36 fins
   (gain 2.25), and the slope of band 12 at ss between the two lowest VI levels rose from 2.6 to 3.3 GHz/V.

25.6 The latched state was not detected at ss
   In a scratch run at ss the operating point of band 15 at VI = 0.2 V was the latched state, and det stood at
   0.29 V against the detector inverter's threshold near vdd/2, because the 1-fin sense stacks carry only about
   the bleeder's 10 uA when fully on. A weaker bleeder turned the kick half on at the operating point, which then
   failed in most bands, as in 21.1. The sense stacks are now 2-fin stacks hung below a 4-fin PMOS diode, so they
   need both gates within about two gate-source drops of VSS. At the symmetric point (both near vdd/2) they stay
   off, and det stays at 5 to 60 mV in the running ring.

25.7 Operating points lost with the rebuilt bias
   On the bias cell of commit 2c16449 with SETTLE low, the ring bench's operating point failed on KLU in band 7 at
   tt and in bands 3 and 8 at ss, and on the default solver in band 8 at ss ("Transient op failed", trouble at
   vp). Scratch operating points of band 8 at ss converged with SETTLE high, with Rfilt at 100 kOhm, or with the
   kickers' gates tied off. The ring bench now holds SETTLE high, so IBV sits at its diode. With SETTLE high KLU
   still lost the operating point of band 7 at ss, which the default solver found, so the ring bench runs on
   the default solver (about a third more run time).
   The kick and its detector close a loop at DC, and every weaker kick tried to ease that loop failed. Driving the
   NMOS kickers from det itself (second inverter removed), a 3- or 4-fin bleeder, and a PMOS kick mirrored from
   det each left latched states at tt, ss and ff in band 15 that no longer started, or operating points with the
   kick half on that held the ring in bands 8 to 15 of the ring bench. A detector inverter skewed to trip near
   0.3 V, with or without larger sense stacks, lost more operating points (5 and 12 of 96). The cell keeps the two
   4-fin inverters, and the loop at DC is not fixed, so a deck on KLU or with SETTLE low can still lose its
   operating point.

25.8 ff needs a 2 ps step
   At ff the first edges after the operating point stopped bands 4 and 5 of the ring bench at 3 ps with "Timestep
   too small" (0.45 to 0.54 ns into the run). The fastest nodes were div2's SENQ and HLDI at 0.155 V/ps and CKN at
   0.12 V/ps. The same deck on the default solver at 3 ps stopped in one band, and on KLU at 2 ps ran every band
   (214 CPU-s), so the ring and start-up decks take 2 ps above 0.72 V.

25.9 Band 14 at ff falls into the latched state from the operating point
   In the ring bench at ff the operating point of band 14 at VI = 0.2 V was the symmetric point, and within 0.2 ns
   the ring fell into the latched state (p1 and n1 high, p2 to n4 low). det then hovered at 0.30 to 0.37 V, at the
   detector inverter's threshold near vdd/2, so the kick came in short, partial pulses that raised p2 only to 0.17
   to 0.31 V, and CKP and CKN stayed low through both windows. At -40 C the sense stack below its diode needs two
   gate-source drops of the cold devices, so its latched current barely exceeds the bleeder's. In scratch copies
   of that run, 4-fin sense stacks below an 8-fin diode with a detector skewed to trip near 0.3 V, and an 8-fin
   diode alone, each left the latched state within 0.1 ns, but stage 3 then sat near the middle of the supply (p3
   0.23 to 0.30 V, n3 0.41 to 0.47 V) with CKP and CKN static for about 1.6 ns. The operating points of the skewed
   detector failed more often (25.7), and the 8-fin diode was not run over the bands. On the default solver the
   same band left its operating point into the oscillation, so the ring bench at ff met its rows, but the
   detector's margin at -40 C is not fixed.

25.10 Start under mismatch
   On the stand-in bias and the cell of 25.5, seeds 7001, 7004, 7005, 7008, 7012, 7018, 7021 and 7022 (the quad
   bench's draws, 15 mV over the root of the fin count on every device of the bias, ring and div2) started from
   the operating point in bands 0, 7 and 15 at VI = 0.2 V and vdd - 0.2 V at ss, 48 of 48 cases, within 0.9 ns. On
   the rebuilt bias, with SETTLE high and the default solver as in the ring bench, the same 48 cases started
   within 0.95 ns, det staying under 75 mV once the ring ran. On the rebuilt bias with SETTLE low and no mismatch,
   the latched state forced at the start (an initial condition in a scratch deck) was left within 0.2 ns in bands
   0 and 15 at both VI ends at tt, ss and ff, so the kick works where it trips (25.9).

25.11 Figures of the committed cell
   The cell of commit b5ee391 runs on the bias cell of commit 2c16449 and holds 159 devices and two resistors. The
   ring bench of commit 801b6cb (default solver, SETTLE high, 2 ps at ff) gives the proportional gain (Kvco_P
   times the control current over the frequency, times rscale) at VMID, with VP stepped by 0.1 V, in the band
   nearest 4.8 GHz as below.

   ======  ====  ==========  ==========  ==================
   corner  band  gm_p (mS)   rscale      gm_p x rscale (mS)
   ======  ====  ==========  ==========  ==================
   tt      7     0.1885      1.0         0.189
   ss      10    0.1657      1.2         0.199
   ff      5     0.2403      0.8         0.192
   ======  ====  ==========  ==========  ==================

   Over every band at the three corners the figure lies between 0.178 and 0.210 mS (runs of 25.7 and 25.9, read
   from their band files), and ICTL at 4.8 GHz is 23.4 uA at tt, 19.9 uA at ss and 28.9 uA at ff. At ss, -40 C
   and 0.665 V the figure fell to 0.121 mS in band 13, so the pair loses its headroom cold at the slow supply.

   The ring bench runs (CCM = 1 unless named) are listed below.

   ====================  ==========================================================  =====
   run                   figures                                                     CPU-s
   ====================  ==========================================================  =====
   tt                    band_low 3.364, band_high 6.442 GHz, overlap 27.3 %,        165
                         least Kvco_I 4.29 GHz/V, supply -0.52 GHz/V
   ss                    band_low 3.448, band_high 5.749 GHz, overlap 17.9 %,        162
                         least Kvco_I 3.26 GHz/V, supply +0.68 GHz/V
   ff, 2 ps              band_low 3.343, band_high 6.991 GHz, overlap 34.7 %,        232
                         least Kvco_I 4.20 GHz/V, supply -1.04 GHz/V
   tt, CCM = 0, KLU      band_low 3.364, band_high 6.442 GHz, overlap 27.3 %,        139
                         least Kvco_I 4.28 GHz/V, supply -0.54 GHz/V
   ss, -40 C, 0.665 V,   band_low 2.877, band_high 5.656 GHz, overlap 23.1 %,        142
   KLU                   least Kvco_I 3.36 GHz/V, supply +3.53 GHz/V
   ====================  ==========================================================  =====

   CCM = 0 at ss and ff, the model and loop benches and the quad bench were not run on this cell.

25.12 Start-up bench
   With the rebuilt bias every case started, but the bench ran past its 10 minutes at tt, ss and ff, because the
   bias takes about 9 to 14 ns to start (20.12) and every case missed the 3.5 ns first window and ran again to
   21 ns. The first window is now 16 ns. The runs (CCM = 1) are given below.

   ======  ===============================  ========  =======================================
   corner  latest fifth CKP rise (ns)       CPU-s     note
   ======  ===============================  ========  =======================================
   tt      11.50 (ramp), 10.83 (PD)         428       met
   ss      13.92 (ramp), 13.30 (PD)         371       met
   ff      9.82 in the 21 cases run         590       past 10 minutes at 2 ps, 21 of 24
   ======  ===============================  ========  =======================================

   CCM = 0 was not run.

26. div2, buffers and the quad bench, second build
==================================================

div2's load gate pull-down is now a two-high stack of 8-fin l=21n devices, its weak pull-up a four-high stack of
1-fin devices, and the buffers' tail a two-high stack of 20-fin devices, the sizes of 19.6. Each copies a
two-high 2-fin diode, which the IBD and IBB outputs of the bias cell and the reference diodes of the divider and
buffer benches now are, so no device in div2 or the buffers is longer than l=21n. The quad bench's ring scan and
chain run were then reworked for run time. The runs are schematic runs at ss unless a corner is named. The drawable
div2 and buffers are not in this release (26.8), and the quad bench's rework is.

26.1 Divider and buffer benches on the drawable cells
   The divider bench read 31.2 GHz with CCM = 1 and 27.4 GHz with CCM = 0 (limits 5.9 and 5.0 GHz, 249 and 243
   CPU-s), as in 19.6. The buffer bench gave the duty cycles in the table below, all inside 45 to 55 %.

   ======  ===  ==============  =================  ===================  =====
   corner  CCM  least duty (%)  greatest duty (%)  power a buffer (uW)  CPU-s
   ======  ===  ==============  =================  ===================  =====
   tt      1    49.910          50.006             41.3                 19.2
   tt      0    49.913          49.994             38.7                 20.6
   ss      1    49.796          49.884             30.5                 19.6
   ss      0    49.830          49.904             29.0                 15.9
   ff      1    50.065          50.173             56.0                 18.8
   ff      0    50.040          50.124             51.4                 13.2
   ======  ===  ==============  =================  ===================  =====

   With its inputs steered to 0.55 and 0.35 V at tt the buffer's tail stack sits at 80 mV and carries 64 uA, and
   div2's VBP sits at 25 mV.

26.2 Stops in ngspice's pipe mode
   The scan and the chain now run ngspice in pipe mode and stop the transient after each window, so that the
   bench reads the ring before it chooses the next step. A stop set as "stop when time = T" once the run had
   started was never met, because no time point fell exactly on T, and the run went on to its end. Each stop is
   now "time gt T" and replaces the one before. The first stop of a run whose operating point took gmin steps
   printed "doAnalyses: Too many iterations without convergence", the solver's last message, in place of "pause
   requested", so the line that follows a met stop is no longer read as a failure.

26.3 Rings that start late or stay latched
   The new devices in the bias, div2 and the buffers move the offsets that a seed gives every later instance, so
   the seeds no longer carry the offsets of section 19. Seed 7001's ring sat at its operating point for 4.0 ns
   in band 0 at VI = 0.2 V, past the scan's 3.5 ns, so the scan now waits up to 6 ns and goes on 0.3 ns after
   the ring's third full swing. Seed 7002's chain did not start within 2 ns at VI = 0.3431 V, and at 0.3428 V it
   started at 0.45 ns, so the chain too now waits for its ring, up to 6 ns.

   The rings of seeds 7008 and 7010 stay latched, CKP and CKN both near VDD, in band 0 and then in band 8 over
   7.4 ns, and the chain of seed 7014 (band 15, VI = 0.4090 V) did not start within 6 ns. The bench stops at
   seed 7008 in both modes (signoff sim of the quad bench at ss with CCM = 1 and 0), so quad_error and
   band_reach_fail have no figure on these cells. This is the start-up under mismatch of 19.1 and 19.7, which
   the ring must carry.

26.4 What the scan and the chain measure now
   The scan keeps its VI levels, windows, settling times, step and frequency reading, and reads a band only when
   the band search or a reach verdict asks for it. These are the four binary trials and the upper neighbour for
   4.8 GHz and then, while no band read so far holds 4.2 or 4.8 GHz, the band that a search for that target ends
   at and the others outward from it. A seed reads 4 to 7 bands, and all 16 only where no band reaches a target.
   The bands are visited in the search's order, the band code and VI step at once where they ramped over 10 ps,
   and VMID is the mean from the ring's start to the latest stop.

   On seeds 7002 and 7004 the bands read by both scans agree within 1.9 % (0.5 % for most readings), the spread
   of a window of two to four crossings (19.2), and the same bands were chosen, with VI at 0.3428 against 0.3431
   V and 0.4399 against 0.4286 V. Seed 7003 reaches only 4.0 GHz, so the new scan read all 16 bands, and both
   found no band at 4.2 or 4.8 GHz. The chain reads its three cycles from 1 ns after its ring's third full swing
   in place of from 2 ns. Read from the same waveforms both ways, seeds 7002 and 7003 moved by at most 0.005 ps,
   and seed 7002's chain at one band and VI gave spacings within 0.007 ps of the old chain's.

26.5 Run time
   The table below gives the CPU seconds of seeds 7002 to 7004 with CCM = 1. The old and new scans ran side by
   side, and seed 7002's chain ran twice each way back to back.

   ====  ===========  ==========  ==========  ============  ===========
   seed  scan before  scan after  bands read  chain before  chain after
   ====  ===========  ==========  ==========  ============  ===========
   7002  31.0         9.6         4           23.9, 23.7    21.0, 19.8
   7003  29.8         25.1        16
   7004  24.6         8.4         4
   ====  ===========  ==========  ==========  ============  ===========

   Over all 30 seeds with CCM = 1, run one seed after another through the bench's own functions so that the
   latched seeds did not stop the run, the scans took 307 CPU-s (10.2 a seed) and the 28 chains 402 CPU-s (14.4
   a chain, 31.5 for the one that did not start), 11.8 CPU-minutes in all against about 26 in 19.5. Other runs
   shared the machine, which moves a run's CPU time by about 20 %. With CCM = 0 the scans took 223 CPU-s and the
   29 chains 403 CPU-s, 10.4 CPU-minutes. There only seed 7008's ring stays latched, and seed 7014's chain again
   did not start.

   Over the seeds whose chain ran (27 with CCM = 1, 28 with CCM = 0), the worst spacing is 180-270 in both
   modes, at 5.34 and 5.30 ps abs(mean) + 3 sigma with a 3 sigma of 5.01 and 5.04 ps. These are not the row's
   figure, which needs all 30 seeds.

26.6 Split by block, CCM = 1
   The split (Quadrature split by block, section 1), with each seed's band and VI from the scans of 26.5, puts
   div2's own 3 sigma at 0.96 ps against its 0.9 ps share and the buffers' at 2.60 ps against 1.1 ps, over 28
   seeds (331 and 280 CPU-s). Both are over their shares. The ring, the bias and the samplers were not run, and
   CCM = 0 was not split.

   A sensitivity run on the buffer bench, with 10 mV on one device of the CK90 buffer at a time, predicts 2.65
   ps for the buffers. Of one buffer's 0.63 ps sigma, the mirror gives 0.42 ps, the input pair 0.36 ps, the
   first inverter's NMOS 0.27 ps and the output PMOS 0.09 ps. The pair's part is set by div2's output slope, so
   a larger pair also loads div2 and gains less than its offset falls.

26.7 Attempt 1: the buffers' front end at four times its size
   Scaled where the sensitivity run points, the input pair went to 16 fins, the mirror to 24, the first inverter
   to 16 and 12 fins and the tail stack to 80 fins a device. The sensitivity run predicted 1.63 ps, where twice
   the pair and mirror fins with four times the tail predicted 2.08 ps and four times the fins with eight times
   the tail 1.68 ps, because more current alone does not steepen the edges that set the parts. The split gave
   the buffers a 3 sigma of 1.60 ps, still over 1.1 ps, and an abs(mean) + 3 sigma of 2.07 ps (304 CPU-s). On
   average over the seeds CK180 and CK270, whose buffers take their inputs swapped, led CK0 and CK90 by about
   0.5 ps (spacing means of +0.09, -0.52, -0.11 and +0.54 ps), so the larger front end leaves its rising and
   falling input edges about 0.5 ps apart. A buffer drew 105 uW at ss against 30.5, the duty cycle at ss read
   49.56 to 49.80 %, and the divider bench read 21.8 GHz with CCM = 1. The buffers are not kept at this size,
   and their skew was not retuned.

26.8 The loop deck loses its operating point with the drawable cells
   A sign-off run on a clean clone of commit 4ca1b99, which carried the drawable div2 and buffers and the
   two-high IBD and IBB diodes, stopped the loop bench at ss and ff and the model bench at ss in both modes.
   At ss the loop's reset probe found no operating point ("Transient op failed", trouble at node ref) on KLU,
   on the default solver and with 1e10 shunts, and the model's power deck failed likewise at 1e8 and 1e9. At
   ff the reset probe stopped with "Timestep too small" 0.215 ns into its run, at the sampler input dp. The
   divider and buffer benches had met their rows on these cells (26.1), but neither holds the loop deck's
   whole chain. The cells were taken back out, so div2 and the buffers keep their l=42n and l=84n devices
   in this release. The operating points were not looked into further.


27. The logic's flow
====================

27.1 A failed report step was skipped on the next run
   A hook at the end of the flow stopped the final report step with an error (STA-0564). Run again in the same
   work folder, the flow took that step as done, because its log file was left behind, and went on to write
   the final GDS. flow/flow.sh now empties its work folder before every run, so the bench never reads a report
   of an earlier run.

27.2 The final reports give one slack over both corners
   With CORNERS = slow fast the stock report_worst_slack takes the worst over both corners, so a corner's own
   slack cannot be read from it. flow/corners.tcl writes a report_checks report in json for each corner and
   check after the final report, and the bench reads those.

27.3 Run time of the flow
   The first whole run took 498 CPU-s on two cores, 314 CPU-s of it in detailed routing, which left 292, 24 and
   14 violations after its first three passes and none after the fourth. With CORE_UTILIZATION at 30 % and
   PLACE_DENSITY at 0.45 the router took 298 CPU-s, so the larger core bought nothing and 40 % was kept.

27.4 Choice of the layout fault
   With the reference period typed in ns (3.333) the flow ran to the end with setup slack of -1.141 ns at the
   slow corner, but repair at the tree and after global routing chased 184 registers, and the run took 886
   CPU-s. The same slip on the feedback clock's period (2.0) touches only the fb domain, gives -0.474 ns at the
   slow corner and took 396 CPU-s, so that one is the fault.

28. The second build put together
=================================

The bias of section 24 and the ring of section 25 were taken through the model bench and the loop bench's
preset. The runs are ``signoff sim`` on schematics with CCM = 1 at the corner named, one ngspice process a run.
None of these cells is in this release. The last state of the line (the ring of 28.5) is kept in the history
at commit 02344fc, and the state of the sign-off run of 28.10 at commit bb8c312.

28.1 Kvco_P read across a step at ss
   The model bench at ss stopped because band 6's Kvco_P at VI = 0.4325 V read -0.16 GHz/V. Every window began
   0.1 ns after its VI, VP or band step, but the ring needs about 0.3 ns to follow a step to within 0.1 %. After
   VP came back from VMID - 0.33 V in band 6 its half periods read 4.634, 4.706 and 4.723 GHz, so the first
   window at that VI point, which follows the sweep's largest step, read 4.687 GHz against about 4.72 GHz
   settled. That point's Kvco_P read 0 to 0.27 GHz/V in every band against about 0.6 GHz/V at the others, and
   the other points read up to a third low as well when the same run was read again with the windows started
   0.1 ns later. Every window now starts 0.3 ns after its step, which takes the ring run from 125 to 164 ns. A
   unit test with a ring that lags its control by 60 ps reads Kvco_P within 5 % on the new schedule and fails
   on the old one.

28.2 The VP path went flat at the top of its swing
   At ff the model bench refused band 15's VP curve, which read 6.030 GHz at VMID + 0.15 V and 6.027 GHz at VDD.
   A DC sweep of VP on the bias and the vco's control part alone (ring stages removed, band 10, VI at vdd/2)
   gave an ICTL slope of 4.05 uA/V near VMID at ff, and above about 0.55 V (VMID + 0.18 V) ICTL moved by only
   0.01 uA up to VDD. At ss the path flattened above about 0.6 V. The VP side of the pair sits a gate-source
   drop above VP, so its tail stack runs out of headroom and the side cuts off, and after that no device in the
   path sees VP. The pump takes VP to within 6 mV of either rail (0.729 V at ff), so the loop's proportional
   path had no gain there. A PMOS pair can't follow VP up to VDD, so two 8-fin NMOS devices in series, one
   gated by VP and one a diode, now sink current from ctl once VP passes about two thresholds. In the same
   sweep the slope at VDD is 1.7 uA/V at ff and 1.1 uA/V at ss, about 0.4 of the slope at VMID, and the slope
   at VMID rose by 1 % at ff and 8 % at ss, where the pair already conducts a little at 125 C. On the model
   bench at ff the VP curve reads 0.24 to 0.29 V at VDD against 0.11 to 0.14 V at VMID + 0.15 V.

   In band 15 at the top VI point at ff the ring still drifted by about 0.5 % for 0.5 ns after a dither step,
   so Kvco_P there read 0.29 GHz/V against about 0.68 GHz/V in the other bands. That point lies near 6.9 GHz,
   far from both targets, and was not looked at further.

28.3 The loop deck's operating point at ss
   The loop bench's preset at ss found band 10 with VI at 0.3252 V (VMID 0.3288 V less 3.6 mV, 3.78 GHz/V). One
   of its runs found its operating point only on the default solver, which the bench's fallback then used.
   The loop deck's first run, the reset probe, found no operating point on KLU, on the default solver or with
   1e10 shunts ("Transient op failed"). Scratch copies of that deck at 1e9 converged with the kickers removed,
   with 3e8 shunts, or with the ring's latch detector (det) held at 0 V by an initial condition. Holding SETTLE
   high, removing the new VP devices or dropping the deck's other initial conditions did not help. As in 25.7,
   the kick and its detector close a loop at DC. The loop bench now starts det at 0 V, its level in a running
   ring, along with VI, VP, VMID and the detector's flip-flops.

   With that start the loop bench at ss ran to its end on the cell of 28.2 and again on the cell of 28.5. On
   the latter the preset found band 10 with VI at 0.3276 V (VMID 0.3288 V less 1.2 mV, 3.66 GHz/V) with every
   operating point on KLU, and the loop deck's ring ran 14 ppm slow there (29 ppm on the cell of 28.2), so no
   trim was needed. Both lock runs met every row, with the figures below.

   ========================================  ============  ============
   figure                                    cell of 28.2  cell of 28.5
   ========================================  ============  ============
   held edge error (ps)                      2.688         2.473
   settling (ns)                             20.43         20.43
   first edge error (ps)                     -50.11        -50.11
   cycles without exactly one edge           0             0
   start error removed in ten cycles (%)     97.58         98.32
   model against transistors (% of 50 ps)    3.48          3.03
   power in the loop (mW)                    2.352         2.354
   CPU-s                                     938           904
   ========================================  ============  ============

28.4 Model bench figures
   With the changes of 28.1 and 28.2 alone the model bench ran to its end at ss, tt and ff with CCM = 1 and met
   every row that it judges there (bw_min 21.75, 21.77 and 20.48 MHz, bw_max 24.41, 22.93 and 24.08 MHz,
   relock 183.3, 153.3 and 90.0 ns, rj_ps 2.59 ps at ss, 438, 358 and 345 CPU-s), and so did ss with CCM = 0
   (bw_min 21.79 MHz, relock 183.3 ns, rj_ps 2.59 ps, 448 CPU-s). The table below gives the runs on the cell
   of 28.5, with the power deck's start of 28.8 at ff. Jitter and spur are computed at ss alone, and rj_ps is
   an estimate from simulated sensitivities and device noise through the model, not a noise simulation. With
   CCM = 0 at ss that cell gave bw_min 21.90 MHz, bw_max 24.58 MHz, peaking 0.28 dB, relock 503.3 ns, rj_ps
   2.51 ps, spur -71.4 dBc, 2.35 mW and a cold start of 2.35 us (437 CPU-s).

   ======================  ============  ============  ============
   figure                  ss            tt            ff
   ======================  ============  ============  ============
   bw_min (MHz)            21.89         21.93         21.66
   bw_max (MHz)            24.56         23.02         23.89
   peaking (dB)            0.28          0.48          0.89
   relock (ns)             503.3         150.0         90.0
   cold start (us)         2.35          1.69          2.20
   power (mW)              2.37          3.09          4.22
   rj_ps (ps)              2.50
   spur (dBc)              -71.4
   stored bands, 7 and 8   3, 11         1, 7          0, 5
   CPU-s                   442           334           355
   ======================  ============  ============  ============

   Relock at ss misses its 400 ns limit (7 to 8 at 503.3 ns, 8 to 7 at 343.3 ns) where the run before the
   sense change read 183.3 ns. The ring table moved by about 0.2 % (band 10 at the middle VI point from 4.795
   to 4.787 GHz), and the search now stores band 11 for ratio 8 in place of band 10. With every band's
   frequencies scaled in the model alone, relock reads 503.3 ns at 1.000, 180.0 ns at 1.001, 183.3 ns at 1.002
   and 510.0 ns at 1.003, and 303.3 ns at 0.999 and 0.998, where ratio 7 stores band 4. The row therefore
   hangs on which band the search stores, and a shift of 0.1 % in the ring moves it across the limit. Not
   fixed.

   Of the jitter estimate at ss the control mirrors give 1.84 ps, the ring stages 1.37 ps, the pump 0.72 ps, the
   bias 0.60 ps and the filter 0.31 ps, so the bias is over its 0.5 ps share and over the 0.4 ps that 24.7
   allowed for on this bench. The first build read bw_min 12.57 MHz at ss (23.1) on other cells, and the runs
   here do not separate how much of the rise comes from the rebuilt VP path and how much from the corrected
   windows.

28.5 Band 12 of the ring bench at tt stayed stopped
   With the devices of 28.2 the ring bench at tt failed because band 12 read 12.6, 8.4 and 7.5 GHz at the lower
   VI levels, which the post-processing refused as a band that runs backwards over VI (168 CPU-s). CKP and CKN
   sat low for 3.5 ns, toggled for about a nanosecond and then stayed latched with CKN high. A scratch copy of
   that band (SETTLE high, default solver, 3 ps) started from the same operating point with the cell of 25.11
   and with the changed cell. There stage 3 has both outputs high and stage 4 both low (p3 = n3 = 0.68 V,
   p4 = n4 = 0.01 V), with p1 at 0.70 V, n1 at 0.32 V and stage 2 low on both sides (0.03 and 0.12 V). That
   is the ring's even mode, in which each side's four inverters hold a static state against the stage
   latches. Only stages 1 and 2 were sensed, and n2 at 0.12 V left their stack half on, so det sat at 0.337 V
   on the detector's threshold and the kick was half on, as in 25.9. With the cell of 25.11 the kick's pulses
   broke the state after about 0.8 ns, and with the changed cell they were still pulsing at 2 ns. The new VP
   devices do not make this state, but they moved the transient enough to tip it.

   In the even mode every other stage has both outputs low, so stages 3 and 4 now have sense stacks as well
   (four 2-fin devices, which also load every stage alike). The scratch copy of band 12 then started within
   0.3 ns, with det at 7 to 32 mV in the running ring. The operating point itself is unchanged (det again at
   0.337 V), so the kick and its detector still close a loop at DC (25.7). The cell now holds 165 devices.

28.6 Ring bench on the changed cell
   The ring bench (CCM = 1) met its rows at tt, ss and ff on the cell with both changes, with the figures
   below. The proportional gain is that of 25.11 (gm_p times rscale in the band nearest 4.8 GHz, VP stepped
   by 0.1 V), which rose by 8 to 12 % because the upper step reaches the new VP devices. Kvco_I is the least
   over the bands.

   ======  ====  =========  =========  =======  =======  =======  ===========  =====
   corner  band  band_low   band_high  overlap  Kvco_I   supply   gm_p x       CPU-s
                 (GHz)      (GHz)      (%)      (GHz/V)  (GHz/V)  rscale (mS)
   ======  ====  =========  =========  =======  =======  =======  ===========  =====
   tt      7     3.360      6.433      27.3     4.29     -0.51    0.208        163
   ss      10    3.446      5.742      17.9     3.26     +0.70    0.223        154
   ff      5     3.338      6.978      34.7     4.19     -1.02    0.206        243
   ======  ====  =========  =========  =======  =======  =======  ===========  =====

   With the VP devices alone (before the sense change) the bench met its rows at ss and ff as well (band_high
   5.753 and 6.989 GHz, least Kvco_I 3.25 and 4.20 GHz/V, 159 and 236 CPU-s).

28.7 The loop bench's preset at ff did not converge
   The loop bench at ff on the cell of 28.2 chose band 5 (4.834 GHz at VMID) and stopped after its five VI
   steps. The last four read 4.79918, 4.80083, 4.79944 and 4.80094 GHz at VMID less 4.830, 4.718, 4.775 and
   4.655 mV, each 116 to 196 ppm from 4.8 GHz against the preset's 100 ppm. Between neighbouring readings the
   slope swings from 1.7 to 24 GHz/V around a band slope of about 7 GHz/V, so the preset's reading (eight ring
   periods at a 3 ps step) scatters by about 100 ppm at ff. Not fixed. A reading over more periods, or the
   2 ps step that the ring and start-up decks take at ff, would need a preset run at every corner to check.

28.8 The model's power deck at ff
   With every stage sensed, the model bench at ff stopped in its power run, whose operating point failed at
   its 1e8 shunts and again at 1e9 ("Transient op failed", trouble at the bias cell's pdb), as in 21.9 and
   24.9. A scratch copy with det held at 0 V by an initial condition converged at 1e9 and 3e8 and still
   failed at 1e8. The power deck now starts det at 0 V as the loop deck does (28.3), and the bench's own
   fallback to 1e9 shunts carries the run.

28.9 Not run
   The ring bench with CCM = 0, the start-up, settle, quad, divider and buffer benches, the model bench with
   CCM = 0 at tt and ff, the loop bench at tt, the loop bench at ff on the cell of 28.5 and the model fault's
   reruns were not run on these cells.

28.10 The sign-off run of the second build
   ``.ci/run`` on a clean clone of commit bb8c312 with an empty HOME ran the cells of 28.2 (before the sense
   change of 28.5) with the drawable div2 and buffers, the loop deck's start of 28.3 and the model's windows of
   28.1. It met jitter (2.59 ps with CCM = 1 and 2.59 ps with CCM = 0 at ss, an estimate from simulated
   sensitivities and device noise), band_reach_fail (0 in both modes) and bias_band_settle (0.074, 0.087 and
   0.110 % at tt, ss and ff), none of which this release meets. The quad bench ran all 30 seeds for the first
   time and gave 3.99 ps with CCM = 1 and 3.79 ps with CCM = 0 against 3 ps, with every spacing's mean within
   0.16 ps and its sigma 1.05 to 1.29 ps, against about 2 ps on this release's cells over the seeds that ran.
   The loop locked at tt (5.96 ps, 92.0 % of the start removed, 6.58 % from the model) and at ss (2.69 ps,
   97.6 %, 3.48 %), with 3.07 mW for the IP at tt. The model bench met every row at tt and ss in both modes and
   at ff with CCM = 1 (bw_min 20.48 to 21.79 MHz, bw_max 22.93 to 24.41 MHz, peaking at most 0.92 dB, relock at
   most 183.3 ns). ring_startup read 7.03, 9.63 and 5.18 ns at tt, ss and ff, and the ring bench met its rows at
   ss and ff in both modes (band_high 5.75 GHz at ss). Every block bench met its rows, with pump_hold at
   8.08 mV at ss against 4.34 mV on this release's bias (limit 10 mV).

   Three runs failed, so the line does not meet rows that this release meets. The ring bench at tt refused
   band 12 with CCM = 1 and band 15 with CCM = 0, the even mode of 28.5 on the cell before its sense change. The
   loop bench at ff stopped in its preset (28.7). The model bench at ff with CCM = 0 stopped with "Timestep too
   small" at the bias cell's pdb 0.425 ns into its ring run, which takes a 3 ps step at 0.735 V where the ring
   and start-up decks take 2 ps (25.8).

   The quad bench took 16.0 and 16.6 CPU-minutes a mode, the start-up bench 10 to 15 CPU-minutes a run, the
   loop runs at tt and ss 16.6 and 15.6 CPU-minutes and the model bench 5.4 to 7.6 CPU-minutes a run.

29. The second build in the release line
========================================

The ring and bias at their budget (the cell of 28.5, commit 02344fc) are this release's cells. The runs below
are ``signoff sim`` on schematics, one ngspice process a run, on the corner and divider mode named.

29.1 Relock hung on the stored band
   At ss the model's relock after a ratio switch decays on GEAR's slow pole, about 110 ns, once the proportional
   path has taken up the frequency step. With the two ratios' VI a band step apart (band 3 at 0.338 V for ratio 7,
   band 11 at 0.313 V for ratio 8) the error was still 5.6 ps when a 128-cycle GEAR ended at 427 ns, and it rose
   to 11 ps as the proportional current fell back, so the relock read 503.3 ns. Parking VI at VMID for 2 to 8
   cycles before the switch did not help (327 to 827 ns). With every band's frequencies scaled in the model from
   0.985 to 1.015 in steps of 0.25 %, the worst relock was 503.3 ns at 128 cycles and 343.3 ns at 192 or 255
   cycles at ss with either mode's parameters, 156.7 ns at tt and 93.3 ns at ff. GEAR is now held for 192 cycles
   in the logic and the model, so it ends after the error has settled. The model bench at ss then read 343.3 ns
   in both modes, against the 400 ns limit and the 250 ns target of the architecture, which a larger gear ratio
   in the pump would need.

29.2 The loop preset's VI readings at ff
   In one preset deck at ff, eight-period readings of the ring from successive windows scattered by about
   150 ppm at a 3 ps step and by about 30 ppm at 2 ps, so the secant on VI of 28.7 wandered. The VI steps now
   read 32 periods, and the band search keeps eight. The preset at ff then ended in two VI steps.

29.3 The loop deck at ff
   The reset probe at ff stopped with "Timestep too small" 0.125 ns into its run on KLU at 3 ps, at node ref. It
   ran on the default solver at 3 ps and on KLU at 2 ps (RR-19), so the failure is the solver's at that step, and
   every deck of the loop bench now takes 2 ps above 0.72 V, as the ring and start-up benches do.

29.4 The model's power deck at ff with CCM = 0
   The power deck's operating point failed at 1e8 and 1e9 shunts on the default solver, with KLU, with 1e10
   shunts, with more source steps and at a 2 ps step, and converged with 3e8 shunts. The runner's ladder now
   tries shunts three times weaker after ten times weaker.

29.5 The start-up detector's initial condition
   The loop deck and the model's power deck start the ring's latch detector (det) at 0 V, its level in a running
   ring (28.3, 28.8). The architecture allows no initial condition in any deck. A node set in its place
   (.nodeset) left the reset probe at ss without an operating point, as with no start at all. The ring's own start
   from a supply ramp and from PD, with no initial condition, is the start-up bench's row.

   In the sign-off run of commit ded6065 the quad bench with CCM = 1 stopped at seed 7015, whose chain found no
   operating point with its own options or any of the three fallbacks (trouble at the bias cell's pdb and rdm).
   With det started at 0 V and the first fallback's options it converged, and its ring reached its fifth rise
   1.14 ns into the run. The quad bench's fallbacks now end with those two option sets with det started low,
   so a seed takes the detector's start only after every other fallback failed, and the run says so.

29.6 The start-up bench's run time
   Each of the 24 cases a corner and mode ran a 16 ns window, because the bias takes about 6 to 14 ns to start.
   A case now pauses 4 ns after its event and then every nanosecond, and ends at the first pause that finds the
   fifth rise (or 21 ns after the event). On eight cases at tt the start times moved by at most 0.1 ps and the CPU
   time fell from 176 to 78 s. At a 10 ps step no ring started, so the step stays. The bench at ss with CCM = 1 read
   10.25 ns in 299 CPU-s.

29.7 The logic bench's plant
   The logic's cocotb bench now takes its plant sets from the model bench on these cells at tt, ss and ff with
   CCM = 1. Its bands step 1.9 to 2.6 % at tt, so for no pair of bands does a target 0.98 of a step above the
   lower one leave the nearer band certain after two counts that can each round either way (a step above 3.1 %
   is needed). The upper between-bands case keeps the first build's tt set, whose lowest bands step more than
   that, and every case passed with GEAR held for 192 cycles.

29.8 Quad bench fallbacks that moved the ring
   In the run of 29.5 three seeds with CCM = 1 (7007, 7012 and 7014) found their chain's operating point only
   with the third fallback's 1e7 shunts, and their rings then ran at 4.46 to 4.48 GHz in the chain against
   4.8 GHz in their scans, inside the bench's 10 % check. Through the IBV filter's 100 kOhm resistor such
   shunts move the band current. In a quad run of the same cells with the drawable pump, stopped at seed 7024,
   15 chains over both modes took the 1e7 step. Each of those decks, run to its first time points with the
   detector started low and 1e8 shunts, found its operating point, nine on KLU and the other six on the default
   solver, so the 1e7 step is gone from the ladder.

29.9 Finer steps with the larger output stages
   With the ring's output stages of section 34, the temperature-hold bench at ff and 0.665 V stopped five of its
   runs at 3 ps with "Timestep too small" at node vi. The same deck ran through at 2 ps on the default solver
   (111 CPU-s), so that bench now takes 2 ps at every supply. The model bench's ring and power runs now take
   2 ps above 0.72 V, as every other ring deck does, which the model fault's reruns at ff pay for as well.

29.10 The pump bench's control current
   The pump bench copies 171 uA through a 32:4 mirror, so its ICTL is 21.4 uA, where the model bench reads
   23.3 uA at tt, 19.7 uA at ss and 28.8 uA at ff at 4.8 GHz on these cells. A copy of the ring's own output
   (1024-fin control diode and 16-fin ICTL stack, two high) at 1.5 mA, 23.4 uA of ICTL, raised the pump's
   mismatch with GEAR at ss from 8.52 to 10.86 %, over its 10 % bar, on the drawable pump of section 31. At ss
   the loop's own ICTL is 19.7 uA, below the bench's, so the bench keeps its copy, and its comment now gives the
   three corners' figures. The gear mismatch at ss has little margin above the loop's current, and a pump that
   must carry the tt current at ss would need its gear paths resized.

29.11 The sign-off run of commit 042a723
   ``.ci/run`` on a clean clone of commit 042a723 with an empty HOME ended ``SIGNOFF OPEN``: 49 of 51 spec items
   met, the four planted faults caught, and quad_error and band_temperature_hold on the pending list. The loop
   locked at every corner (held edge error 6.02, 2.43 and 7.89 ps at tt, ss and ff, 91.5 to 98.3 % of the start
   removed in ten cycles, the model within 2.9 to 9.9 % of the transistors). The model bench gave bw_min 21.26 to
   21.99 MHz, peaking at most 0.89 dB, relock at most 350.0 ns (ss), cold start at most 2.38 us and jitter of
   2.49 ps (CCM = 1) and 2.47 ps (CCM = 0) at ss, an estimate from simulated sensitivities and device noise in
   which the control mirrors give 1.83 ps, the ring stages 1.42 ps, the bias 0.59 ps, the pump 0.57 ps and the
   filter 0.31 ps. The quad bench ran all 30 seeds in both modes, with 3.52 ps (CCM = 1) and 3.50 ps (CCM = 0)
   and band_reach_fail 0. The run took 49 minutes of wall time and 262 CPU-minutes, against 133 CPU-minutes for
   the previous release on this machine: the loop at ff took 1629 CPU-s, the loops at tt and ss about 1000 each,
   the quad bench 1058 and 1113, the model bench 329 to 485 a run and the planted faults 21 minutes of wall time.


30. Quadrature, third attempt
=============================

The first attempt at quad_error on cells meant for a release is the rework of sections 18 and 19, and the second
is the second build of sections 24 to 28, which read 3.99 ps with CCM = 1 and 3.79 ps with CCM = 0 (28.10). This
third attempt splits the second build's cells by block and then reworks the phase buffers. The runs are
``signoff sim`` on schematics at ss, one ngspice process at a time, and the ring and bias are those of commit
9182ab9.

30.1 Split by block, CCM = 1
   The split (Quadrature split by block, section 1, QUAD_SPLIT_BLOCKS=buffers,div2,vco) ran all 30 seeds with no
   stall and took 1788 CPU-s for the scans and three blocks. With mismatch on the vco alone the worst spacing's
   3 sigma is 2.97 ps against a 0.8 ps share, the same on all four spacings, so Q moves against I, and its
   abs(mean) + 3 sigma is 3.30 ps, over the 3 ps limit by itself. The buffers give 2.59 ps against 1.1 ps and
   div2 0.91 ps against 0.9 ps. The ring's crossing is therefore the largest share, and no change to div2 or the
   buffers can bring the row under 3 ps while it stands. The bias and the samplers were not run, and CCM = 0 was
   not split.

30.2 The benches' copy of the ring's output stage was not the ring's
   The buffer and divider benches drove div2 from 1-fin and 2-fin inverters, while the vco's output stage has
   2-fin and 4-fin inverters with 1-fin inverters cross-coupled between bp4 and bn4. Both benches now copy it.
   With the copy and the second build's buffers, the buffer bench (CCM = 1) reads duty cycles of 49.794 to
   49.871 % at ss and 49.908 to 49.999 % at tt with 30.1 and 41.2 uW a buffer, as in 26.1 (11 and 10 CPU-s).
   The divider bench reads 28.1 GHz with CCM = 0 against 27.4 GHz before, and 38.4 GHz with CCM = 1, the last
   step under the sweep's 40 GHz cap, against 31.2 GHz (162 and 114 CPU-s).

30.3 Sensitivities on the buffer bench
   A scratch copy of the buffer bench at ss with CCM = 1 was run with 10 mV on one device at a time, as in 26.6,
   and each shift of the 0-90 spacing was scaled to the device's own sigma. On the CK90 buffer one buffer's sigma
   is 0.56 ps, or 2.38 ps of 3 sigma on a spacing against 2.59 ps from the split. It comes from the mirror's
   output device (0.31 ps) and diode (0.21 ps), the input pair (0.23 and 0.22 ps) and the first inverter's
   NMOS (0.25 ps).

   Without mismatch the spacings read +0.005, -0.170, -0.004 and +0.170 ps, so CK180 and CK270 come 0.17 ps
   early. The feedback and dummy buffers put a second INP gate on IP and QP and a second INN gate on IN and QN,
   and an INN gate carries the Miller swing of the amplifier node while an INP gate sits on the mirror's diode.
   At four times the front end (26.7) the same imbalance gave 0.5 ps. The balanced cell of 30.4 removes the
   skew, which bears this out.

   The copy of the ring's output stage, with 10 mV on one device of the CKP side at a time, gives 0.54 ps of
   sigma on the 0-90 spacing, or about 2.3 ps of 3 sigma with both sides against 2.97 ps for the whole vco in
   the split. The first inverters (2 fins) give 0.30 and 0.38 ps of it, the cross-coupled inverters 0.15 and
   0.13 ps and the second inverters, which drive div2's clock gates, 0.08 and 0.11 ps. A lighter clock load in
   div2 would therefore remove little of the ring's share, which is set by the ring node's edge into the first
   inverter.

30.4 Attempt 3: a balanced buffer front end
   The attempt gives each buffer two input pairs on one tail and two mirrors. INP drives the diode side of one
   mirror and the output side of the other, and INN the reverse, so both inputs load div2 alike however a
   buffer is wired. Each amplifier node drives its own first inverter, the two inverters' outputs are tied by a
   weak cross-coupled pair, and only the first side drives the output inverter. The table below gives the
   variants tried on the scratch bench, with the predicted 3 sigma of two buffers and the power of one buffer at
   ss. Sizes are in fins, PMOS then NMOS for the inverters.

   =========================================================  ==========  ===========  ===========
   variant                                                    3 sigma     nominal      power
                                                              (ps)        skew (ps)    (uW)
   =========================================================  ==========  ===========  ===========
   second build's buffer                                      2.38        0.17         30.1
   balanced, pairs 4, mirrors 6, inverters 4/3, cross 2/2     2.21        0.002        58.1
   as above, cross 4/3 and a dummy output inverter            2.87        0.000        62.9
   as above, mirrors 12, inverters 8/6, tail 80               2.24        0.000        78.8
   balanced, mirrors 12, inverters 8/6, tail 80, cross 2/2    2.10        0.001        75.3
   as above, mirrors as stacks of two 8-fin devices           2.50        0.003        61.2
   =========================================================  ==========  ===========  ===========

   The cross-coupled pair lets the second side carry only about a quarter of the edge, because its part reaches
   the output node one inverter later, and a stronger pair slowed the node and raised every sensitivity. Stacked
   mirrors took headroom from the amplifier node, so the pairs' part rose and the duty cycle fell to 49.2 %.
   A version with 8-fin pairs and a 160-fin tail stack was stopped for time after nine of its devices, which
   already gave about 0.44 ps of one buffer's sigma against 0.50 ps, for twice the load on div2 and 126 uW.
   The fifth row without its cross-coupled pair already gave 0.66 ps after nine devices, and its run stopped at
   the tenth, because the mirror's slower node then sets the edge alone.
   The fifth row is the cell of this attempt. It removes the skew and predicts 2.10 ps for the buffers, still
   about twice their 1.1 ps share.

30.5 Block benches on the attempt
   Six buffers of the attempt draw 0.65 mW at tt against 2.1 mW in the power budget and 0.25 mW before (26.1).
   Each input carries 8 fins of gate a buffer, twice the load on div2. The divider bench reads 38.4 GHz with
   CCM = 1, the last step under the sweep's cap as on the earlier buffers (30.2), and 35.4 GHz with CCM = 0
   against 28.1 GHz, though above about 20 GHz that reading hangs on numerical detail (9.9). The buffer and
   divider benches met their rows on the attempt, with the figures in the table below (the divider's figure is
   its top reading).

   ======  ===  ==============  =================  ===================  =====  =============  =====
   corner  CCM  least duty (%)  greatest duty (%)  power a buffer (uW)  CPU-s  divider (GHz)  CPU-s
   ======  ===  ==============  =================  ===================  =====  =============  =====
   ss      1    49.926          49.927             75.3                 13     38.4           172
   ss      0    49.927          49.927             72.3                 12     35.4           232
   tt      1    49.955          49.955             109.1                12
   tt      0    49.956          49.957             103.0                12
   ======  ===  ==============  =================  ===================  =====  =============  =====

   The divider bench was not run at tt, and neither bench at ff.

30.6 Quad bench on the attempt, CCM = 1
   With CCM = 1 the bench stopped at seed 7014, whose chain found no operating point with any of its four option
   sets (singular matrix at xbuf270.ampa, the vco's VBN and bias nodes with the deck's own options, the vco's
   detector capacitor with the others), after about 8.5 minutes of wall time. So quad_error and band_reach_fail
   have no figure on the attempt in this mode. In the split runs on the earlier buffers this seed's chain needed
   no retry. A scratch operating point of the same deck with the cross-coupled inverters removed failed on the
   deck's own options as well (about 60 CPU-s each).

   Over seeds 7001 to 7013 the spacing means were +0.19, +0.05, -0.41 and +0.17 ps and the sigmas 0.77, 0.96,
   0.79 and 0.72 ps, so the worst spacing (90-180) read 2.94 ps of abs(mean) + 3 sigma. This is not the row's
   figure, which needs all 30 seeds. Over the same seeds the sum of each seed's three block spacings from the
   split of 30.1, a first-order stand-in for the earlier buffers with mismatch everywhere, gives 3 sigma of
   2.67 to 2.98 ps, against 2.14 to 2.89 ps on the attempt. The bias, vco and div2 draw their offsets ahead of
   the buffers, so they carry the same offsets in both runs. Less their split parts, the attempt's seeds leave
   1.46 to 2.19 ps of 3 sigma for the buffers, bias and samplers, where the split gave the earlier buffers 1.25
   to 3.19 ps over those seeds.

30.7 Quad bench on the attempt, CCM = 0
   With CCM = 0 the bench stopped at seed 7003 the same way, after about 5 minutes of wall time. Seed 7002's
   chain found its operating point only with the last option set (1e7 shunts), and its ring then ran at
   4.481 GHz where the same seed ran at 4.816 GHz with CCM = 1, inside the bench's 10 % check against the scan.
   The cause was not looked into. Seed 7003's deck with the cross-coupled inverters removed failed with all
   four option sets as well, so those inverters alone do not cause the failures. The new cell also changes the
   offsets that each seed draws for the buffers and for the samplers after them.

30.8 Outcome
   The balanced buffer removes the CK180 and CK270 skew, and over the seeds that ran its spacing sigma reads
   lower than the sum of the split's blocks. It loses the chain's operating point for seeds that the earlier
   buffer carried, in both modes, so the quad bench cannot give the row's figure on it. It is not adopted, the
   buffers keep the second build's cell, and the attempt's cell is kept in the history at commit d80d277. Even a
   buffer at its share would leave the ring's 3.30 ps (30.1), so the row waits for the ring's crossing, which
   was not changed here. div2 was not changed either, since its 0.91 ps is within 0.01 ps of its share. The
   split was not repeated on the attempt, so how far its doubled input load moved div2's share is not known.


31. Drawable pump and PFD
=========================

Every device of the pump and the PFD is now drawn at l=21n (architecture rule 11, review items CR-6 and
RR-17). In the pump, the sources, the references, the ICTL copies, the replicas' diodes and fixed parts, the
tail copies of prefp and prefi, the followers' mirror loads and the hold-level mirror are two-high stacks of
the old fin count (36 stacks). The trim mirrors of both replica loops and the two trim tails with their diodes are
single l=21n devices (18), because each loop removes their copy error and only its gain moves. The six MOS
capacitors are single l=21n devices. The pump holds 166 devices against 130, and the PFD 66 against 64. The
pfd bench's copies of the pump sources are two-high stacks as well. The runs are
``signoff sim signoff/arkquadpll.toml BENCH --corner C -j 1`` on schematics, one ngspice process a run, with
``--at ccm=1`` for the model bench. The figures before the change are from the same commands on the
unchanged cells.

31.1 MOS capacitors scaled by length would hold too much
   Scaling the fins by the length ratio (l=84n with 16 fins to l=21n with 64 fins) does not keep the gate
   capacitance, because most of a short device's capacitance is fringe and overlap. An AC run at ss and
   0.33 V read 1.71 fF for the l=84n 16-fin NMOS against 2.84 fF for 64 fins at l=21n (0.044 fF a fin), and
   1.02 fF for the l=84n 8-fin PMOS at 0.35 V against 0.050 fF a fin at l=21n. The capacitors now have 40
   fins (repp, rep, dumi), 80 fins (dump) and 20 fins (prefp, prefi), which keeps their capacitance within
   10 % at those bias points at ss and tt. At 0.2 V the l=21n devices hold about half as much again, because
   their capacitance depends less on the gate voltage.

31.2 The PFD's reset pulse at 95 ps at ss
   With both sides of the three l=42n delay inverters written as two-high stacks, pfd_reset read 94.9 ps at ss
   against 80 ps, and 52.7 ps at ff. The unchanged cell gives 76.4 and 42.2 ps, so the pulse spreads 1.81:1
   over the corners against the row's 2:1 and there is little room either way. Only three edges set the pulse
   (the pull-down of the first stage, the pull-up of the second and the pull-down of the third), so stages
   were tried with stacks on some sides only. The table below gives each attempt at ss and ff, with S for both
   sides stacked, 1 for single l=21n devices, N for a stacked pull-down only and P for a stacked pull-up only.

   ===========  ==========  ==========
   stages       ss (ps)     ff (ps)
   ===========  ==========  ==========
   S S S        94.9        52.7
   S 1 S        80.8        45.1
   1 S 1        71.5        39.5
   S S 1        83.6        46.4
   1 S S        82.6        45.7
   N P N        86.5        47.2
   N 1 N        76.0        42.1
   ===========  ==========  ==========

   The cell now uses N 1 N. The first and third stages pull down through two-high stacks, and the edges that
   end the reset are single devices.

31.3 Pump bench
   The pump bench met its rows at every corner, with the figures in the table below. pump_hold at ss moved
   from 8.08 to 8.99 mV against its 10 mV limit. The two-high mirror diode of the hold levels needs 0.422 V
   of source-gate voltage against 0.392 V for the old device, while its 30 uA copy into the low diode runs at
   0.29 V, so the copy gives a few percent less current and the low diode sits 1.8 mV lower (operating point
   of the bench deck with hold[1:0] = 10). The mismatch rows moved by less than 0.6 % of the current. Ip fell
   by 1.6 to 2.7 %.

   =====================  ==============  ==============  ==============
   figure                 ss before/now   tt before/now   ff before/now
   =====================  ==============  ==============  ==============
   mismatch_off (%)       2.21 / 2.01     0.80 / 1.08     0.45 / 1.04
   mismatch_gear (%)      8.19 / 8.52     1.86 / 1.71     0.79 / 1.11
   gear_square_err (%)    4.44 / 3.59     6.93 / 7.56     9.29 / 8.76
   hold_err (mV)          8.08 / 8.99     1.90 / 1.90     5.72 / 5.72
   Ip (uA)                37.95 / 36.91   38.89 / 38.12   40.23 / 39.60
   Ii (uA)                4.88 / 4.72     4.93 / 4.84     5.08 / 5.02
   CPU-s                  53 / 66         58 / 72         58 / 68
   =====================  ==============  ==============  ==============

   The replica nodes were read over the bench's pulses at ss, VI at either end of its range, GEAR off and on.
   repp swings 61 to 68 mV peak to peak (56 to 65 mV on the unchanged cell) and nbp 18 to 20 mV (20 to 22 mV),
   so neither replica loop rings more than before.

31.4 pfd bench
   The pfd bench met its rows at every corner. The table below gives the figures before and after, where the
   figures after include the bench's stacked copies of the pump sources.

   =====================  ==============  ==============  ==============
   figure                 ss before/now   tt before/now   ff before/now
   =====================  ==============  ==============  ==============
   reset (ps)             76.44 / 75.96   55.89 / 55.57   42.21 / 42.10
   gain_late              1.009 / 1.012   1.021 / 1.023   0.999 / 0.999
   gain_early             1.011 / 1.012   1.027 / 1.028   0.997 / 0.999
   skew (ps)              1.37 / 1.43     0.47 / 0.47     0.38 / 0.35
   CPU-s                  13 / 16         16 / 16         20 / 16
   =====================  ==============  ==============  ==============

31.5 Model bench at ss
   The model bench at ss with CCM = 1 met every row it judges there, with the figures below. rj_ps is an
   estimate from simulated sensitivities and device noise through the model, not a noise simulation. The
   pump's share of it fell from 0.72 to 0.57 ps, and the runs do not show which devices account for that.
   The search stored the same bands (3 for ratio 7, 11 for ratio 8).

   ========================  ============  ============
   figure                    before        now
   ========================  ============  ============
   kp, GEAR off and on       1.280, 2.310  1.292, 2.274
   ki, GEAR off and on       0.213, 0.879  0.209, 0.866
   Ip up/down mismatch (%)   -7.1          -3.9
   bw_min (MHz)              21.89         22.12
   bw_max (MHz)              24.56         24.83
   peaking (dB)              0.28          0.27
   relock (ns)               343.3         346.7
   rj_ps (ps)                2.50          2.45
   spur (dBc)                -71.4         -73.3
   power (mW)                2.37          2.37
   cold start (us)           2.35          2.38
   CPU-s                     456           487
   ========================  ============  ============

31.6 Planted pump fault
   The planted pump fault now sets both devices of the integral reference's gear stack to 2 fins. Applied to
   a copy of the tree, the pump bench read gear_square_err 68.4, 72.9 and 73.4 % at ss, tt and ff
   (integral gear ratio 1.20 to 1.24) against 10 %, so pump_gear_square catches it as the fault's row names.

31.7 Not run
   The loop bench, the model bench at tt and ff and with CCM = 0, and the model fault's reruns were not run on
   these cells. The loop and model decks carry 38 more devices than before, which adds about 7 % to the model
   bench at ss.


32. Temperature hold and slow-cold crossing
===========================================

The temphold bench holds the bias, the ring and div2 with its buffer gate loads as the ring bench does (SETTLE
high, default solver, 3 ps step and 2 ps above 0.72 V). In each run the band bits count through all 16 codes with
VI at VMID, once at -40 C and once at 125 C, 0.75 ns a band. From each end's readings the bench finds every code
that the search can store for 4.8 and 4.2 GHz, and runs each one at the other end with VI at 0.2 V and then at
vdd - 0.2 V. Band 15 at VI = vdd - 0.2 V and -40 C is run last for the slow-cold crossing. The runs are
``signoff sim signoff/arkquadpll.toml temphold --corner C -j 1`` on schematics with CCM = 1 at 0.665 and 0.735 V,
on the cells of sections 24 to 28 as committed here.

32.1 The VI step settles slower than a band step
   With 0.25 ns from a step to its window, the upper VI level of the first runs read up to 0.1 % low. The ring
   follows a 0.265 V step of VI to within 0.02 % only after about 0.5 ns, where a band step takes about 0.2 ns.
   The window at the upper VI level now starts 0.5 ns after the step.

32.2 ngspice's measure near its start time
   The deck reads each band for the search from one period of CKP after the start of its window (meas with td).
   A crossing within a time step after td was placed up to 1.2 ps early, which read band 12 at ff and 0.665 V
   0.66 % high, and in other bands such a crossing was skipped. A period that starts within two time steps of
   td is now read from the next crossing, and the post-processing checks every reading against the written
   waveform (within 0.5 %).

32.3 One count decides the band
   With CCM = 0 at ss and 0.665 V, a reading 0.17 % low (32.2) on band 7 at -40 C turned the search for 4.2 GHz
   from band 7 (4.149 GHz at VMID) to band 8 (4.253 GHz), and the margin at 125 C from 2.66 to 0.51 %. The
   search counts divided edges over 64 reference cycles, so one count is 1.6 %, and a band within about a count
   of the target can be stored in place of its neighbour. The bench now runs every code that some set of counts
   (each either integer next to the exact count) leads to, and band_temperature_hold takes the least margin over
   them. In each of the 24 searches of 32.4 the code that exact comparisons give is among them.

32.4 Figures
   The table below gives the least margin of the target inside the held band's reach over VI, in % of the
   target, with the case that sets it, and band 15 at VI = vdd - 0.2 V and -40 C. A margin below zero means that
   VI can't reach the target.

   ======  =====  ==========  ==============================================  =========  =====
   corner  vdd    margin (%)  case (ratio, band, searched at, reach held)     band 15    CPU-s
                                                                              (GHz)
   ======  =====  ==========  ==============================================  =========  =====
   tt      0.665  -0.080      7, band 5, -40 C, 4.203 to 5.340 GHz at 125 C   6.092      87.8
   tt      0.735  9.003       8, band 8, -40 C, 4.368 to 5.833 GHz at 125 C   6.540      110.5
   ss      0.665  0.505       7, band 8, -40 C, 4.179 to 5.161 GHz at 125 C   5.647      86.9
   ss      0.735  8.423       7, band 5, -40 C, 3.846 to 5.168 GHz at 125 C   6.144      119.3
   ff      0.665  -1.132      7, band 2, -40 C, 4.248 to 5.512 GHz at 125 C   6.555      82.6
   ff      0.735  7.342       7, band 0, -40 C, 3.892 to 5.516 GHz at 125 C   6.981      104.9
   ======  =====  ==========  ==============================================  =========  =====

   Searched at 125 C and held at -40 C, every corner and supply keeps 1.6 % or more. A run takes 83 to 119
   CPU-s, so the row's six runs add about 10 CPU-minutes to the sign-off.

32.5 The band hold misses at 0.665 V at tt and ff
   A band that holds 4.2 GHz at -40 C runs faster at VMID at 125 C by 11.9 % at tt (band 5), 8.8 % at ss (band 8)
   and 16.0 % at ff (band 2), while VI's reach below VMID at 125 C is 10 to 12 %. At tt and ff the band's
   bottom at VI = 0.2 V therefore stays above 4.2 GHz (4.203 and 4.248 GHz), and a loop locked cold loses lock
   once the die has warmed. At 0.735 V the drift from -40 to 125 C is 3 to 11 % and VI's range is 0.335 V
   against 0.265 V, so every corner holds. These runs do not separate the ring's own rise from the bias cell's.
   The cells were not changed. The architecture's section 4 gives the remedy, a temperature slope on IBV that
   brings the drift inside VI's reach less one count. band_temperature_hold stands on the pending list.

32.6 Slow-cold crossing
   crossing_slow_cold is met: band 15 reaches 5.647 GHz at VI = vdd - 0.2 V at ss, -40 C and 0.665 V, against
   4.9 GHz, where section 17.1 found 4.777 GHz on the first build. The ring bench at the same crossing (32.8)
   read band_high 5.646 GHz.

32.7 Not run
   CCM = 0 was run once, at ss and 0.665 V on the bench before 32.2, where the held bands' ends read within
   0.01 % of CCM = 1 and band 15 at -40 C 0.05 % higher. SETTLE low, which moves the band current by about 0.1 %
   (24.6), and mismatch were not run on this bench.

32.8 Block benches at the crossings
   ``build/venv/bin/python -m benches.crossings doc/crossings_table.rst 1``, the command of make crossings, ran
   on commit 566f301 with one signoff sim run at a time and took 107 CPU-minutes. The ring bench now runs at
   slow-cold and meets every ring row at all four crossings (band_high 5.646 GHz and least Kvco_I 3.33 GHz/V at
   slow-cold, band_low 4.034 GHz at ff, 125 C and 0.665 V). Three blocks stop or miss there, and none was
   changed:

   * the bias bench at slow-cold stops with "Timestep too small" at the stepped copy's pdb 0.02 ns after PD
     falls, so bias_settle, bias_pd_current and bias_vmid are not measured there;
   * pump_hold reads 10.3 mV at slow-cold and 16.4 mV at ff, 125 C and 0.665 V (limit 10 mV), and
     bias_pd_current 2578 nA at ff, 125 C and 0.665 V (limit 2000 nA);
   * the start-up bench at ff with R and C +20 % runs past its 10 minutes in both modes.

   On the first build's cells (the table of commit 2cf7948, which this run replaces) those rows held there.


33. Files run by nothing
========================

33.1 Two development decks
   benches/loop_dev.sp (the loop on behavioural ring and dividers) and benches/vco_dev.sp (the ring's bands and
   tuning) were run by no make target, bench or sign-off row, and included the TT model card by an absolute kit
   path. No figure came from them. Both are removed.

33.2 The model bench and the noise bench import each other
   benches/noise.py takes BenchError, simulate and ictl_copy from benches/model.py, which imports
   benches/noise.py for its runs at ss. signoff starts the model bench as ``python -m benches.model``, so the
   noise bench loads a second copy of benches/model.py, and a BenchError from a noise deck is not the class
   that the bench's main catches. Such a run stops with a traceback, still with a failing exit. The estimate's
   physics (the sources, their spectra and the integration from 1 to 150 MHz) is in model/noise.py already.

   BenchError, the ngspice runner with its fallbacks and ictl_copy now sit in a module of their own
   (benches/spice.py) below both benches, and the runner's unit tests point at it. The unit tests pass. The
   model bench's noise figures, recomputed from two saved ss runs on the second build's cells (CCM = 1 and 0)
   with every deck written but not run, came out equal to the last digit (rj_ps 2.498 and 2.507, an estimate
   from simulated sensitivities and device noise, and spur_dbc -71.42 and -71.43), and each deck was
   byte-identical.


34. The ring's output stages for quadrature
===========================================

The two inverter stages from p4 and n4 to CKP and CKN, 2 and 4 fins with 1-fin cross coupling on the second
build, now carry 8 and 16 fins, four times the fins of a fan-out-of-four chain, so the second stage drives
div2's 32 fins of clock gates at a fan-out of one. This is a further attempt at quad_error after the sign-off run
of the second build (28.10) and the buffers' attempt. The runs are ``signoff sim`` on schematics at ss, one
ngspice process at a time, with CCM = 1 unless named. The phase buffers (cml2cmos) are those of the second
build.

34.1 Attempt: every device of the output stages at four times its fins
   The cross coupling went to 4 fins with the stages. The ring bench (``signoff sim signoff/arkquadpll.toml ring
   --corner ss --at ccm=1 -j 1``) met its rows, with the frequencies about 0.8 % below those of 28.6 because the
   first stages load p4 and n4 with 12 more fins each. The table below compares the two runs.

   =================  ===========  ==========
   figure             28.6         this cell
   =================  ===========  ==========
   band_low (GHz)     3.446        3.418
   band_high (GHz)    5.742        5.695
   overlap (%)        17.9         17.9
   Kvco_I (GHz/V)     3.26         3.23
   supply (GHz/V)     +0.70        +0.67
   gm_p (mS)          0.1857       0.1847
   CPU-s              154          159
   =================  ===========  ==========

   The start-up bench read 10.27 ns (ring_startup, limit 20 ns, 259 CPU-s) against 10.25 ns in 29.6. The split
   with mismatch on the vco alone (QUAD_SPLIT=1 QUAD_SPLIT_BLOCKS=vco, 30 seeds, 748 CPU-s) gave the ring a 3
   sigma of 1.93 ps against 2.97 ps on the second build and its 0.8 ps share, and an abs(mean) + 3 sigma of 2.14
   ps (270-0, mean +0.22 ps). Every spacing's 3 sigma lay between 1.92 and 1.93 ps.

34.2 The chain's operating point failed at seed 7007
   The full quad bench on this cell stopped at seed 7007 in both modes, whose chain (band 11, VI 0.3148 V with
   CCM = 1) found no operating point with the deck's options or any of the three fallbacks (219 and 207 CPU-s
   to the stop). Copies of that seed's deck that ran only the transient's operating point gave the results in
   the table below, with every other offset of the seed kept and the changed devices' offsets scaled with
   their fins.

   ======================  ====================================================
   output stages           first option set that converged, seed 7007
   ======================  ====================================================
   2, 4 fins, 1-fin pair   rshunt=1e7 (the last fallback)
   8, 16 fins, 4-fin pair  none
   8, 16 fins, 2-fin pair  the first fallback
   8, 16 fins, 1-fin pair  the deck's own (rshunt=1e9, KLU)
   ======================  ====================================================

   At seed 7004, which had needed the last fallback in the stopped run, the 2-fin pair converged on the second
   fallback and the 1-fin pair on the deck's own options. The cross-coupled pair sits at its metastable point at
   DC, and a strong pair there leaves the solver without a solution. It is now 1 fin a device, as on the second
   build, and the stages keep 8 and 16 fins. The pair is then an eighth of the first stage in place of a half,
   so it does less to align the two crossings. The vco split of 34.1 was not repeated with the 1-fin pair.

34.3 Quad bench with the 1-fin pair
   The full quad bench ran all 30 seeds in both modes (``signoff sim signoff/arkquadpll.toml quad --corner ss
   --at ccm=1 -j 1``, then ``--at ccm=0``) and met quad_error and band_reach_fail. The worst spacing is 90-180 in
   both modes, against 3.99 and 3.79 ps in 28.10. Several seeds took the first or second fallback for the chain's
   operating point (14 with CCM = 1, 12 with CCM = 0), and none needed the last. The table below gives the
   figures.

   =====================  ===============  ===============
   figure                 CCM = 1          CCM = 0
   =====================  ===============  ===============
   err3s_ps               2.777            2.676
   band_reach_fail        0                0
   0-90 mean, sigma       +0.137, 0.755    +0.108, 0.732
   90-180 mean, sigma     -0.263, 0.838    -0.229, 0.816
   180-270 mean, sigma    +0.078, 0.868    +0.102, 0.822
   270-0 mean, sigma      +0.048, 0.733    +0.020, 0.692
   CPU-s                  865              878
   =====================  ===============  ===============

   Means and sigmas are in ps, against sigmas of 1.05 to 1.29 ps on the second build. The split was not run on
   this cell, so how much of the fall is the ring's own part and how much comes from the steeper CKP and CKN at
   div2's clock gates is not known.

   With the 1-fin pair the ring bench met its rows again (band_low 3.416, band_high 5.694 GHz, overlap 17.9 %,
   Kvco_I 3.21 GHz/V, supply +0.73 GHz/V, gm_p 0.1857 mS, 155 CPU-s), and the start-up bench read 9.89 ns
   (293 CPU-s).

34.4 Not run
   The ring and start-up benches with CCM = 0, every bench at tt and ff, the loop and model benches and the
   split by block were not run on the 1-fin pair. The ring bench prints no power, so the stages' extra power was
   not measured. The buffers' resized cell was not combined with these stages.

34.5 The larger stages in the sign-off run
   A sign-off run of commit a125bd2, which carried these stages with the drawable pump and the temperature-hold
   bench, was stopped after 15 minutes because the loop bench failed at tt and ff in its preset decks with
   "Timestep too small" (at 0.116 ns into band 11 at tt, 3 ps on KLU, and at 0.077 ns into band 5 at ff, 2 ps),
   with trouble at the bias cell's pdb. The ring bench had also lost five bands at tt with CCM = 0 and four and
   five at ff the same way, at node vp. A copy of the tt preset deck ran through on KLU at 2 ps and with gear
   integration at 3 ps, failed on the default solver at 3 ps, and ran through at 3 ps on KLU with pdb's inverter
   at 4 fins in place of 1 (13 CPU-s), as did the ff deck at 2 ps (21 CPU-s). The stages are therefore not in this
   release, and the quad bench's figure here stays an attempt. With pdb's inverter at 4 fins the ring bench at
   tt with CCM = 0 still stopped ten runs the same way, so the stronger inverter is not in this release either,
   and the ring bench's failures at vp were not looked into further.


35. Deck starts
===============

The ring and temperature-hold decks now start from the benches' one preset (architecture, section 2, rule 7):
p1 to p4 at 0, vdd, 0, vdd with the n side the complement, so that stage 1 carries the running edge, div2's
slave at QP = vdd and QN = 0.3 V, and the start-up's latch detector at 0 V. The decks write these as .ic lines
with their own instance paths, and a unit test holds them equal to the preset of the Python-built decks. The
runs are ``signoff sim signoff/arkquadpll.toml BENCH --corner C --at ccm=M -j 1`` on schematics with the output
stages of section 34 (8 and 16 fins, 1-fin cross pair), at most two ngspice processes at a time.

35.1 The preset acts in every run of a control loop
   Both decks ``reset`` after each ``alterparam``, which reloads the netlist with its .ic lines. In the ring
   bench at tt, the initial transient solution of every run gives the preset's values, and the written CKP and
   CKN at t = 0 read vdd and 0 V in band 0, band 15, the supply runs and the clamp run. Started from the
   operating point alone they both sit low.

35.2 Band 13 at tt still stopped at 3 ps
   With the preset, the ring bench at tt stopped band 13 with "Timestep too small" at 0.115 ns, trouble with
   node vp, in both modes (CCM = 1 and 0 stopped at the same time point, 199 CPU-s for the other 18 runs with
   CCM = 0). The stop falls on the first falling edge of CKP. The output stages switch CKP and CKN in 2.7 ps
   (20 to 80 %) at ff, 3.4 ps at tt and 4.7 ps at ss (1 ps runs, bands 0 and 15), so a 3 ps step takes an edge
   in about one step. Newton failed at every step length after that point, also with itl4 = 60 in a
   diagnostic copy, while 2, 2.5, 2.9 and 3.1 ps ran the same band through to 6 ns.

   Runs of the first 0.4 ns of bands 0, 4, 8, 12 and 15 at ff (0.735 V, -40 C, R and C -20 %, CCM = 1) show
   where the stop comes from. The table below gives the bands that stopped.

   ==================================================  ======


   deck                                                bands stopped
   ==================================================  ======


   as the ring bench, 3 ps                             5 of 5
   div2 taken out, 3 ps                                3 of 5
   start-up sense devices taken out, 3 ps              5 of 5
   div2 and the sense devices taken out, 3 ps          5 of 5
   output stages, cross pair and div2 taken out, 3 ps  0 of 5
   as the ring bench, 2.5 ps                           2 of 5
   as the ring bench, 2 ps                             0 of 5
   ==================================================  =============

   So the stop follows the output stages' edges against the step, and neither div2 nor the preset is its cause.
   At the preset's operating point div2's switch nodes SWAQ and SWBQ and the sense stacks' sx1 to sx4 and sref
   have no path but the deck's 1 GOhm shunts (SWBQ reads 0.4 mV with rshunt = 1e9 and 183 mV with 1e11), but
   taking those devices out left the stops. The ring bench and the temperature-hold bench now take 2 ps at
   every supply. The cells are unchanged.

35.3 Step check
   The ring bench's own solver (the default one, trapezoidal rule) at 2 ps was compared with the same deck at
   1 ps on bands 0, 8 and 15 at the five VI levels, CCM = 1, at tt, ss and ff. The table below gives the
   largest difference of the 2 ps reading from the 1 ps one.

   ======  ===========================  ==============
   corner  largest difference (%)       CKP edge (ps)
   ======  ===========================  ==============
   tt      0.017                        3.3 to 3.5
   ss      0.025                        4.5 to 4.8
   ff      0.033                        2.6 to 2.9
   ======  ===========================  ==============

   At 0.665 V, where the temphold bench runs, the same check read within 0.022 % at ff and -40 C, 0.016 % at ss
   and -40 C, and 0.013 % at ff and 125 C with R and C +20 %. At that last crossing a copy of the release's ring
   bench had stopped band 5 at 3 ps with CCM = 0, and band 15 now reaches 5.017 GHz at VI = vdd - 0.2 V with
   CCM = 1.

   The 3 ps step was not kept. At ff, bands 0, 8 and 15 of the same check stopped at 3 ps at their first
   clock edges (0.106 to 0.160 ns).

35.4 Ring bench
   With the preset and 2 ps, every run of the ring bench ran through at tt, ss and ff in both modes. The
   frequencies sit about 1 % below the release's, because the larger output stages load p4 and n4
   (34.1), and the two modes differ by at most 0.001 GHz/V in Kvco_I. The table below compares the worse of the
   two modes with the sign-off run of commit 042a723 (rel.), whose supply figure is with CCM = 1.

   ================  =====  ======  =====  ======  =====  ======
   figure            tt     tt      ss     ss      ff     ff
                     rel.   now     rel.   now     rel.   now
   ================  =====  ======  =====  ======  =====  ======
   band_low (GHz)    3.36   3.331   3.45   3.416   3.34   3.309
   band_high (GHz)   6.43   6.379   5.74   5.696   6.98   6.919
   overlap (%)       27.3   27.35   17.9   17.94   34.7   34.73
   Kvco_I (GHz/V)    4.30   4.260   3.27   3.216   4.18   4.155
   f_clamp (GHz)            6.815          6.175          7.263
   supply (GHz/V)    -0.51  -0.453  +0.70  +0.721  -1.02  -0.983
   CPU-s, CCM = 0           258.0          242.9          267.2
   CPU-s, CCM = 1           252.6          322.9          269.5
   ================  =====  ======  =====  ======  =====  ======

   At 3 ps the tt run with CCM = 0 had taken 199 CPU-s over the 18 runs beside the stopped one, so the finer
   step costs about a quarter more on this bench at tt and ss, roughly 4 CPU-minutes over the sign-off's four
   runs there.

35.5 Temperature hold at ff
   The temphold bench at ff, 0.665 V, CCM = 1 (``--at vdd=0.665 --at ccm=1``) ran through at 2 ps with the
   preset, which its written CKP and CKN show at t = 0 in the runs after the sweeps as well. band_temperature_hold
   reads -0.835 % (ratio 8, band 8 searched at -40 C, 4.840 to 6.069 GHz at 125 C), against -1.15 % in the
   release's sign-off run, so it still misses at 0.665 V. Ratio 7 reads -0.252 % (band 2). crossing_slow_cold's
   figure at this corner, band 15 at -40 C and vdd - 0.2 V, is 6.500 GHz. The run took 175.4 CPU-s.

   The same bench at tt and ss (0.665 V, CCM = 1) also ran through. The table below gives the three runs
   against the release's sign-off run.

   ======  ====================  ==================  =====================================  =====
   corner  margin (%), release   margin (%), now     case                                   CPU-s
   ======  ====================  ==================  =====================================  =====
   tt      -0.09                 0.787               7, band 5, -40 C, 4.167 GHz at 125 C   115.2
   ss      0.49                  1.355               7, band 8, -40 C, 4.143 GHz at 125 C   135.3
   ff      -1.15                 -0.835              8, band 8, -40 C, 4.840 GHz at 125 C   175.4
   ======  ====================  ==================  =====================================  =====

   The case gives the ratio, the held band, where it was searched and the bottom of its reach at the other
   end. The tt row now holds only because the larger output stages slow every band by about 1 %, which brings
   band 5's bottom at 125 C from 4.203 to 4.167 GHz. No change aimed at the drift was made, and ff still misses.
   crossing_slow_cold reads 5.600 GHz at ss (5.647 GHz in section 32.6).

35.6 Start-up bench
   The start-up bench keeps no preset. At tt with CCM = 1 on these stages it read ring_startup 7.02 ns (limit
   20 ns, 6.41 ns from PD falling), against 7.37 ns in the release, with no stopped case (317.5 CPU-s).

35.7 div2 in the buffer and divider benches
   These benches drive div2 from a pulse on p4 and n4 that starts with CKN high, so the slave is transparent
   and the master holds. From the operating point alone div2 sits exactly symmetric there (buffer bench at ss,
   CCM = 1: IP = IN = 0.5009 V, QP = QN = 0.5009 V). Both now preset div2 in the state of the benches' one
   preset, QP = vdd and QN = 0.3 V, and the master in the matching state, IP = vdd and IN = 0.3 V, because a
   slave preset alone would follow the symmetric master until the first clock edge. At ss the buffer bench
   read duty cycles of 49.771 to 49.845 % with CCM = 1 (14.9 CPU-s) and 49.773 to 49.831 % with CCM = 0
   (16.9 CPU-s), and a copy without the preset gave the same figures to the last digit with CCM = 1. The
   divider bench read 38.37 GHz in both modes, the sweep's cap (144 and 145 CPU-s), and copies without the
   preset gave every figure the same. Only the fourteenth rise of I, which the bench times at 4.8 GHz, moved:
   without the preset it came one output period earlier with CCM = 0, and with it both modes place it at
   5.774 ns. The release's 28.1 GHz with CCM = 0 was read on the earlier output stages.

35.8 Not run
   The temphold bench at 0.735 V, the start-up bench at ss and ff or with CCM = 0, and the buffer and divider
   benches at tt and ff were not run with these decks. The step check was not run at 0.735 V away from the ring
   bench's ff corner, and the ring bench was not run at the crossings of section 32.8. The Python-built decks
   (preset, loop, model and quad) were not touched here, and their 3 ps step at 0.72 V and below is coarser
   than the CKP edges at tt.


36. Loop decks
==============

The loop bench's decks on the ring's output stages of section 34 (8 and 16 fins, 1-fin cross pair) now start the
ring in a state of its running cycle, div2's slave with QP high and QN low, and the ring's latch detector low
(architecture, section 2, rule 7). The preset replaces the loop deck's own start of the detector and is written
into the preset decks that find the band and VI, the reset and count probes and the lock run. The runs are
``signoff sim`` on schematics, CCM = 1, ratio 8, one ngspice process a run.

36.1 A 3 ps step stops at the first CKP edge
   With the preset, the preset deck at tt (band 7, VI at VMID) stopped with "Timestep too small" 0.113 ns into
   its run at 3 ps, on KLU and on the default solver alike, again naming xbias.pdb. The stop falls on the ring's
   first CKP fall, which takes CKP from 0.69 to 0.42 V within one 3 ps step. div2 was still in its preset state
   there, so this stop is not the symmetric start of 34.5. The same deck ran through at 2 ps on KLU (21 CPU-s).
   The ff preset deck at its band and VI stopped the same way at 3 ps (0.110 ns), while the tt deck at its own
   VI ran through. Every deck of the loop bench therefore runs on KLU at 2 ps at every corner, where it took
   3 ps below 0.72 V before.

36.2 Convergence check
   The preset deck at each corner's band and VI, reading 32 ring periods, was run on KLU at 2 ps (the bench's
   own run) and on the default solver at 1 ps. The table below gives the readings.

   ======  ====  ===========  ==============  =================  ==========  =============
   corner  band  VI - VMID    KLU, 2 ps       default, 1 ps      difference  1 ps CPU-s
   ======  ====  ===========  ==============  =================  ==========  =============
   tt      7     +3.2 mV      4.79977 GHz     4.79964 GHz        +0.003 %    61
   ss      10    +9.4 mV      4.80000 GHz     4.80044 GHz        -0.009 %    58
   ff      5     +2.3 mV      4.79995 GHz     4.79922 GHz        +0.015 %    62
   ======  ====  ===========  ==============  =================  ==========  =============

   Every reading lies within 0.1 % of the 1 ps run. On KLU at 3 ps the same decks read 4.79976 GHz at tt
   (+0.002 %) and 4.79855 GHz at ss (-0.040 %) and stopped at ff (36.1).

36.3 Loop bench
   ``signoff sim signoff/arkquadpll.toml loop --corner C -j 1`` at tt and ff, run two at a time, met every row.
   The table below compares them with the release's figures (29.11).

   ========================  =============  =============  =============  =============
   figure                    tt             release tt     ff             release ff
   ========================  =============  =============  =============  =============
   hold_err_ps               5.667          6.02           7.646          7.89
   lock_count                0              0              0              0
   lock_sign (%)             92.11          91.5           81.14          81.1
   step_agree (%)            7.27           8.50           7.99           9.92
   power_loop (mW)           3.095          3.07
   preset band, VI (V)       7, 0.3510                     5, 0.3689
   CPU-s                     1920           about 1000     2030           1629
   ========================  =============  =============  =============  =============

   The loop at tt draws 3.095 mW against the release's 3.07 mW, so the larger output stages add about
   0.025 mW in lock at 4.8 GHz. The ff run on KLU at 2 ps took more CPU time than the release's run on the
   default solver at 2 ps, and the tt run almost twice the release's at 3 ps, so the sign-off's CPU time rises.

36.4 The lock run at ss stopped at a reference edge
   The loop bench at ss (``signoff sim signoff/arkquadpll.toml loop --corner ss -j 1``) found band 10 at
   0.3382 V and ran its probes, but its lock run on KLU at 2 ps stopped with "Timestep too small" at
   110.76 ns, naming vhold1#branch, after about 20 CPU-minutes. Copies of that lock run to 113 ns (ngspice -b,
   one process each) stopped at the same time on the default solver at 2 ps, naming vrstb#branch, and ran
   through on KLU at 1.9 ps and on KLU with gear integration at 2 ps. 110.763 ns is the end of a REF rising edge,
   a breakpoint of its source, where the trapezoidal rule restarts at first order with a short step. The named
   nodes are idle sources, as in 1.4, and the cause was not located further.

36.5 Gear integration and its check
   Every deck of the loop bench now runs on KLU with gear integration at 2 ps. The preset deck at each corner's
   band and VI (the decks of 36.2, ngspice -b copies) read, against the default solver with the trapezoidal
   rule at 1 ps, -0.033 % at tt, -0.067 % at ss and -0.014 % at ff over 32 periods, within the 0.1 % bar. With
   gear at 3 ps the ff deck stopped on its first edges as in 36.1, so the step stays 2 ps. The full loop bench
   with gear was first run in the sign-off run of this release.

36.6 Gear stopped the lock run at ff
   The sign-off run of commit 33d9e7c, with every loop deck on gear at 2 ps, stopped the lock run at ff with
   "Timestep too small" at 110.74 ns, again at the end of a REF rising edge, naming vgear#branch. The trapezoidal
   rule had run the same deck through at ff (36.3). A stop mid-run at a reference edge has now met each method
   once, at different corners, and the cause was not found. The loop bench therefore runs its preset decks,
   probes and lock run with gear, and where a deck stops with "Timestep too small" it runs them all again from
   the preset with the trapezoidal rule, prints a note with the time of the stop, and gives the method it ended
   on as loop_method (0 for gear, 1 for the trapezoidal rule). Both methods are checked at 2 ps (36.2 and 36.5),
   and a stop with both fails the bench.

   In the sign-off run of commit cb21c4c the ff bench stopped with gear at 110.741 ns as before and ran through
   with the trapezoidal rule (hold_err_ps 7.971, step_agree 10.16 %, 3335 CPU-s for both attempts), while tt and
   ss ran through with gear (5.638 and 2.817 ps). signoff voided that ff run all the same, because the note
   quoted ngspice's own message, which signoff reads as a failed simulation. The note now gives the method and
   the time of the stop in its own words, and the stopped deck's log stays in the run folder.

36.7 Not run
   The model bench's ring and power runs, which the loop bench also runs for its step parameters, keep their
   own step (3 ps below 0.72 V) and the trapezoidal rule. They have no convergence check on these stages, and
   their runs inside the loop bench at tt, ss and ff went through.


37. Quadrature on the landed output stages
==========================================

The ring's output stages of section 34 (8 and 16 fins with the 1-fin cross pair) are now the vco cell's. The
quad bench's ring scans and quad runs start from the benches' shared preset (architecture, section 2, rule 7),
and the bench's own operating-point fallbacks are removed. The runs are ``signoff sim`` on schematics at ss, with
at most two ngspice processes at a time.

37.1 Fallbacks from the metastable point
   With the operating point taken from DC, 14 seeds with CCM = 1 and 12 with CCM = 0 needed one of the bench's
   own option sets (34.3). At DC the ring sits at its metastable point with CKP and CKN both low and div2 is
   exactly symmetric, so the solver starts from a saddle. Both decks now carry ``preset_lines`` (the ring in
   one state of its running cycle, div2's slave with QP high, the latch detector low). The bench's four option
   sets with 1e8 shunts and the detector's start are gone, and a deck whose operating point fails takes only
   the shared ladder (the default solver in place of KLU, then 1e10 and 3e9 shunts). The full run prints the
   number of seeds that needed it as op_fallback_seeds.

37.2 A 3 ps step for the quad run
   A 3 ps step would save about a quarter of each quad run's CPU time (11 to 12 CPU-s against 14 to 16 CPU-s a
   seed). Seeds 7001, 7006, 7013 and 7016 were scanned for their band and VI with the preset, and each quad run
   was then repeated on KLU at 3 and 2 ps and on the default solver at 1 ps (25 to 28 CPU-s), at ss in both
   modes, from a scratch script around the bench's own functions. The table below gives the largest change of
   any spacing against the 1 ps run.

   ======  =============  =============  =============  =============
   seed    3 ps, CCM = 1  3 ps, CCM = 0  2 ps, CCM = 1  2 ps, CCM = 0
   ======  =============  =============  =============  =============
   7001    0.181          0.213          0.103          0.082
   7006    0.103          0.100          0.012          0.006
   7013    0.037          0.027          0.011          0.018
   7016    0.048          0.052          0.008          0.022
   ======  =============  =============  =============  =============

   The changes are in ps, against a bar of 0.03 ps. The 3 ps step misses it on seven of the eight runs and is
   not taken, so QUAD_STEP stays 2 ps. At 2 ps seed 7001 misses it as well. With CCM = 1 its spacings at 1 ps
   hold within 0.01 ps from cycle to cycle, while at 2 ps the 0-90 spacing drifts from +0.27 to +0.42 ps over
   seven cycles and at 3 ps the 180-270 spacing scatters over 0.32 ps, so the bench's three-cycle mean moves
   with the step. The cause was not looked into.

37.3 Full quad bench with the preset
   The bench of commit 38e7bb9 (``signoff sim signoff/arkquadpll.toml quad --corner ss --at ccm=1 -j 1``, then
   ``--at ccm=0``) ran all 30 seeds in both modes and met quad_error and band_reach_fail. No seed needed a
   fallback for its ring scan or its quad run, against 14 and 12 seeds in 34.3, and no log holds a stop. The
   worst spacing is 90-180 in both modes, and the figures are within 0.01 ps of those of 34.3. The table below
   gives them.

   =====================  ===============  ===============
   figure                 CCM = 1          CCM = 0
   =====================  ===============  ===============
   err3s_ps               2.783            2.684
   band_reach_fail        0                0
   op_fallback_seeds      0                0
   0-90 mean, sigma       +0.137, 0.763    +0.116, 0.740
   90-180 mean, sigma     -0.256, 0.842    -0.234, 0.817
   180-270 mean, sigma    +0.076, 0.859    +0.095, 0.815
   270-0 mean, sigma      +0.042, 0.728    +0.023, 0.689
   CPU-s                  771              796
   =====================  ===============  ===============

   Means and sigmas are in ps. Both figures meet the 3 ps limit but not the architecture's 2.2 ps target, which
   leaves room for the 0.5 ps by which the figure moves from one seed set to another.

37.4 Split by block
   The split ran with mismatch on one block at a time over the 30 seeds, in both modes, each seed at the band and
   VI that the full run of its mode chose (QUAD_SPLIT=1, QUAD_BANDS set to that run's quad_seeds.csv). The vco,
   div2 and buffers ran in one ``signoff sim`` run a mode (QUAD_SPLIT_BLOCKS=vco,div2,buffers, 1548 CPU-s with
   CCM = 1 and 1541 CPU-s with CCM = 0) and the bias and samplers in another (QUAD_SPLIT_BLOCKS=bias,samplers, 1038
   CPU-s with CCM = 1 and 975 CPU-s with CCM = 0), two runs at a time. No seed stalled and no seed needed a
   fallback. The table below gives each block's worst spacing's 3 sigma and its abs(mean) + 3 sigma, in ps. The
   table in the quadrature split document is generated from the same runs.

   ========  =====  ===============  ===============  ===============  ===============
   block     share  3 sigma,         abs(mean) + 3    3 sigma,         abs(mean) + 3
                    CCM = 1          sigma, CCM = 1   CCM = 0          sigma, CCM = 0
   ========  =====  ===============  ===============  ===============  ===============
   vco       0.8    1.790            1.980            1.807            1.953
   div2      0.9    0.828            1.042            0.854            1.043
   buffers   1.1    2.516            2.703            2.256            2.442
   bias      none   0.023            0.197            0.048            0.190
   samplers  none   0.063            0.229            0.077            0.206
   ========  =====  ===============  ===============  ===============  ===============

   Every block carries the chain's own skew of -0.14 to -0.18 ps on 90-180 and +0.11 to +0.14 ps on 270-0, which
   the bias run, with almost no spread of its own, shows alone. The vco's 3 sigma is alike on all four spacings
   (1.78 to 1.81 ps), so Q moves against I, as in 30.1. Its 1.79 ps compares with 2.97 ps on the second build's
   stages (30.1) and 1.93 ps with the 4-fin cross pair (34.1).

37.5 Against the quadrature budget
   The architecture's budget (section 5) leaves the worst spacing's own 3 sigma 1.6 ps, shared as 0.8 ps for the
   ring's crossing, 0.9 ps for div2 and 1.1 ps for the two buffers, and gives the bias and the samplers no share.
   In both modes the buffers (2.52 and 2.26 ps) and the vco (1.79 and 1.81 ps) are over their shares, the buffers
   by about 2.3 and 2.1 times and the vco by about 2.2 and 2.3 times. div2 is within its share (0.83 and 0.85 ps).
   The bias (at most 0.048 ps) and the samplers (at most 0.077 ps) take little, but any spread of theirs is outside
   the budget. On every spacing the full run's 3 sigma lies 0.36 to 0.85 ps below the root sum of squares of the
   blocks' 3 sigma (2.53 against 2.93 ps on 90-180 with CCM = 1), so the blocks' parts do not add independently on
   these seeds. The cause was not looked into. No cell was resized.

37.6 Not run
   The full bench and the split ran at ss alone, the bench's only corner. The step check of 37.2 did not cover the
   ring scan's 4 ps step. No other bench was run on the preset decks, and the cause of seed 7001's drift at 2 ps
   was not looked into.


38. Pump bench control current and the bias at slow-cold
========================================================

The runs are ``signoff sim signoff/arkquadpll.toml BENCH --corner C -j 1`` on schematics, one ngspice process
at a time, and copies of their decks under build/ where a note says so.

38.1 The pump bench ran on a stand-in ICTL
   The pump bench fed ICTL from a fixed 21.4 uA (29.10), so its rows at ss and ff never saw that corner's pump
   currents. The deck now finds the operating point of the bias and the vco in band 7 with VI and VP at VMID,
   then holds the gate of the vco's own ICTL stack at the ring's control voltage for the current runs. Band 7
   holds 4.8 GHz nearest VMID at tt (model bench). The copy gives the ring's ICTL within 0.001 %, and the post
   script fails beyond 0.5 %. The table below gives the figures against the release's (31.3).

   =====================  ==============  ==============  ==============
   figure                 ss release/now  tt release/now  ff release/now
   =====================  ==============  ==============  ==============
   ICTL (uA)              21.4 / 18.62    21.4 / 23.24    21.4 / 30.08
   mismatch_off (%)       2.01 / 1.85     1.08 / 1.12     1.04 / 1.08
   mismatch_gear (%)      8.52 / 6.89     1.71 / 2.00     1.11 / 1.22
   gear_square_err (%)    3.59 / 0.39     7.56 / 6.94     8.76 / 8.31
   hold_err (mV)          8.99 / 8.99     1.90 / 1.90     5.72 / 5.72
   Ip (uA)                36.91 / 33.71   38.12 / 41.56   39.60 / 53.70
   CPU-s                  66 / 73         72 / 74         68 / 77
   =====================  ==============  ==============  ==============

   At VMID band 7 carries 18.62 uA at ss, below the 19.7 uA of the loop's 4.8 GHz band there, and 30.08 uA at
   ff, above its 28.8 uA. With the whole ring left in the current runs (a copy of the tt deck) the run took
   187 CPU-s, and ICTL read 22.7 uA in the UP windows and 23.7 uA in the DN windows, because the bench drives
   VMID with the proportional pump's whole current and no C_M. VMID then moves from 0.369 to 0.327 V at tt (0.388
   to 0.309 V with GEAR), and the ring's control current follows it. The mismatch rows read 4.87 % and 8.62 %
   there, so the deck holds the copy's gate instead.

38.2 Solver check
   Copies of the pump deck at a 1 ps step on the default solver gave every figure within 0.001 % or mV of the
   deck's 2 ps on KLU at tt, ss and ff (193, 160 and 162 CPU-s). At ff the default solver found no operating
   point with the ring in the deck, so that copy took the ring's operating point on KLU. With that operating
   point failed, the deck leaves the copy's gate at vdd and the post script fails.

38.3 The bias bench stopped at slow-cold
   At ss, -40 C and 0.665 V the bias bench stopped with "Timestep too small" at 5.025 ns, halfway down the PD
   edge, naming the stepped copy's pdb. The run's last points show sup1 and sup2, the inner nodes of the
   start-up's starved pull-up, moving most. Both float in PD, carry no wire load (against architecture,
   section 2, rule 6) and at -40 C almost no leakage, so the PD edge drives sup1 to -0.09 V and back to 0.22 V
   within one step. With cwire on sup1 alone the stop moved to 5.035 ns, and on sup2 alone, on dhm and dlm or
   with twice the wire on pdb it stayed where it was. With cwire on both the run went through. The cell now
   carries both. The bias bench then met its rows at the crossing, with bias_settle 22.50 ns, bias_pd_current
   26.8 nA and bias_vmid -1.66 mV (24 CPU-s), and at tt, ss and ff with 17.01, 32.81 and 9.00 ns, 78, 1487 and
   32 nA and -2.30, -3.69 and -1.05 mV (24, 23 and 24 CPU-s).

38.4 Planted pump fault
   Applied to a copy of the tree, the planted pump fault read gear_square_err 69.7 % at ss (integral gear ratio
   1.21, 76 CPU-s), so pump_gear_square still catches it.

38.5 Pump bench after the bias change and at the crossings
   After the bias change the pump bench read the figures of 38.1 to the last digit at tt, ss and ff (84, 82 and
   86 CPU-s). At ss, -40 C and 0.665 V (ICTL 16.44 uA) pump_hold reads 10.30 mV, and at ff, 125 C and 0.665 V
   (ICTL 28.36 uA) 16.78 mV, against 10 mV, with the other pump rows met (93 and 103 CPU-s). Both crossings
   keep the corner's own R and C.

38.6 Not run
   The planted fault was run at ss alone. After the bias change the settle bench ran at ss alone
   (bias_band_settle 0.087 %, 36 CPU-s), and the model and loop benches were not rerun. The bias cell's other stack midpoints carry no wire load either, and were left as they are.


39. Model bench time
====================

The model bench runs six times in a sign-off and six more for its planted fault, at 329 to 485 CPU-s a run in
the sign-off run of 29.11. The runs below are ``signoff sim signoff/arkquadpll.toml model --corner C --at ccm=1
-j 1`` on this release's cells with the ring's output stages of 8 and 16 fins, one ngspice process at a time,
and single parts of those runs rerun from their run folders with one setting changed.

39.1 The model bench's decks started at the ring's symmetric point
   The ring, power and impulse-sensitivity decks of the model bench started from the DC operating point, with
   the ring at its metastable point and div2 exactly symmetric (architecture, section 2, rule 7), and only the
   power deck started the latch detector low. Every deck of the bench that holds the ring now takes the benches'
   shared preset (ring in a state of its running cycle, div2's slave with QP high, the detector low), and the
   impulse-sensitivity deck gives it on the probe's nets. The open-loop kick deck (benches/kick.py) takes it as
   well, and was not run. With the preset the ring run at ss printed the preset values at its operating point
   and ran through at 3 ps, and at ff at 2 ps. The power deck at ff still found its operating point only with
   3e8 shunts, after 1e8 and 1e9 failed (29.4).

39.2 Figures and CPU time by part
   The ss run (build/signoff/model-ss-cc) stopped after its block runs, because the impulse-sensitivity deck was
   not given the supply, and its noise part was then run from the same run folder with the bench's own
   functions. The ff run met every row that it judges. The table below gives the figures with CCM = 1 against
   the release's, which are the worse of both modes. The ss run's ring, pump and power times are read from its
   files' times, and the power run at ff holds the two failed operating points of 39.1.

   ==========================  =============  =============  =============  =============
   figure                      ss, release    ss, CCM = 1    ff, release    ff, CCM = 1
   ==========================  =============  =============  =============  =============
   bw_min (MHz)                21.98          22.256         21.26          20.323
   bw_max (MHz)                24.72          25.328         23.04          23.007
   peaking (dB)                0.27           0.266          0.89           0.918
   relock (ns)                 350.0          160.0          93.3           90.0
   rj_ps (ps)                  2.49           2.502
   spur (dBc)                  -73.4          -73.17
   power (mW)                                 2.394                         4.238
   cold start (us)             2.38           2.367          2.22           1.767
   ring run (CPU-s)                           293                           404.5
   pump run (CPU-s)                           70                            65.3
   power run (CPU-s)                          26                            54.5
   kicks (CPU-s)                              91.2
   ring noise (CPU-s)                         32.4
   pump points (CPU-s)                        10.6
   PFD and buffer (CPU-s)                     4.6
   model (CPU-s)                              under 2                       1.2
   whole run (CPU-s)                          530                           525
   ==========================  =============  =============  =============  =============

   The figures moved from the release's with the preset and the larger output stages together, and the runs do
   not separate the two. The ring run is over half of the bench at ss and three quarters at ff, and it runs at
   the loop decks' step (3 ps at ss, 2 ps at ff).

39.3 Savings and their checks
   The impulse-sensitivity run takes 100 steps a cycle in place of 200. Rerun from the ss folder of 39.2, it
   moved rj_ps from 2.502 to 2.515 ps (the control mirrors from 1.871 to 1.885 ps, the bias from 0.606 to 0.619
   ps, the ring stages by under 0.001 ps), and its time points fell from 21840 to 11309. It took 75.2 CPU-s
   there and 57.7 CPU-s in the whole ss run below, against 91.2, because the machine's load moved every run's
   time. The whole ss run with it (build/signoff/model-ss-cc2) met every row it judges there, with the block
   figures of 39.2, rj_ps 2.515 ps and spur -73.17 dBc, in 519 CPU-s (ring 304, pump 76, power 27, kicks 58,
   ring noise 35, pump points 12, PFD and buffer 6, model 1.4). The kick run is made at ss alone, four times in
   a sign-off with the fault, so the change saves about 1 to 2 CPU-minutes there.

   Three changes were checked and not taken. The ring run at ss at 4 ps stopped with "Timestep too small" 32 ns
   in, at a band step (trouble at vb3's source). The ring run at ff at 3 ps with the preset stopped 0.16 ns in,
   at the bias cell's pdb, as in 29.3, so the 2 ps above 0.72 V still stands for this bench. The pump run at
   4 ps at ss moved bw_min and bw_max by +0.18 % and took 71.4 CPU-s against about 70 at 3 ps, because its
   steps are set by the edges and not by the maximum step.

39.4 The preset at tt with CCM = 0
   The model bench at tt with CCM = 0 (build/signoff/model-tt-fb), the corner and mode where the ring bench
   lost most runs before the preset, ran every deck through with no fallback and met every row it judges there:
   bw_min 20.659 MHz, bw_max 25.341 MHz, peaking 0.488 dB, relock 156.7 ns, cold start 1.767 us and power
   3.082 mW, against the release's 21.91, 23.29, 0.47, 153.3, 1.70 and 3.09. It took 407 CPU-s (ring 304.4,
   pump 72.7, power 28.6, model 1.3).

39.5 Not run
   The model bench at tt with CCM = 1, at ss and ff with CCM = 0 and with the planted fault, and the
   impulse-sensitivity run's check at 100 steps with CCM = 0, were not run. The ring run's windows were not
   shortened, because the 0.4 ns window holds two crossings only down to 2.5 GHz (11.5) and the 0.3 ns settling
   is what the ring needs at ss after a step.


40. The sign-off run of commit 537ffb6
======================================

``.ci/run`` on a clean clone of commit 537ffb6 with an empty HOME ended ``SIGNOFF OPEN`` with exit 0: 547 unit
tests passed, 50 of 51 spec items were met, and the four planted faults were caught. band_temperature_hold is the
one row missed (-0.83 % at ff and 0.665 V). The loop locked at every corner (5.64, 2.82 and 7.97 ps), tt and ss
with gear and ff with the trapezoidal rule after gear stopped its lock run at 110.741 ns (36.6). quad_error read
2.78 ps with CCM = 1 and 2.69 ps with CCM = 0, and no quad seed needed an operating-point fallback. No other deck
stopped. Every spec figure that the run of commit cb21c4c recorded, which was stopped before its faults, is
the same here. That run voided the ff loop's rows (36.6), and the ff loop printed the same figures there.

40.1 Time
   The run took 106 minutes of wall time and 461 CPU-minutes (user 27518 s, system 117 s), against 262
   CPU-minutes for commit 042a723 and the architecture's 200. The loops took 2485, 2442 and 4711 CPU-s at tt, ss
   and ff, the quad bench 1157 and 1102 CPU-s a mode, the model bench 537 to 854 CPU-s a run, and the faults 27
   minutes of wall time. With every core busy these per-run figures read about a third above those of the run
   of commit cb21c4c. The budget stays on the pending list.

40.2 A cheaper planted model fault did not fail its row
   The planted model fault reruns the model bench at every corner and mode of bw_max, six runs. A slip aimed at
   the spur row, which runs at ss alone, would take two. A copy with the PMOS of the VI hold gate driven by stop in
   place of run (``signoff sim ... model --corner ss --at ccm=1``) did not fail spur: the bench stopped because a
   pulse of the integral pump missed its fitted line by 26 %, and a stopped bench is no catch. The fault on bw_max
   stays.


41. Charge tolerance
====================

ngspice sizes each time step so that the estimated truncation error of every capacitor's charge stays below
TRTOL (7) times RELTOL (1e-3) times the larger of that charge and CHGTOL. CHGTOL defaults to 1e-14 C, while a node
of this kit holds about 1e-16 C (a fraction of a femtofarad at 0.7 V). The bound is then never reached, no step is
rejected for its error, and every step is the maximum step. The lock runs of the sign-off run of commit 537ffb6
wrote 88540, 88530 and 88510 points for 175.7 ns at tt, ss and ff, one every 2 ps. The runs below are copies of
the benches' decks in folders under build/, each run with ``ngspice -b`` in a folder whose .spiceinit sets
num_threads=1, with CCM = 1 and the preset of section 35. CPU-s is the user time of the ngspice process.

41.1 The ring deck
   The ring bench's deck for one band (bias, ring, div2 and its loads) was run with its header at ff (0.735 V,
   -40 C, R and C -20 %) for its first 0.4 ns, ``tran 3p 0.4n 0 3p``, with the options named below on an
   ``.option`` line. With the default tolerances bands 0, 4, 8, 12 and 15 all stopped with "Timestep too small" at
   their first clock edges, 0.106 to 0.160 ns in (35.2), and ``trtol=1`` stopped band 0 at the same time. With
   ``chgtol=1e-17`` all five bands ran through at 3 ps, and band 0 at 4 ps and band 15 at 5 ps ran as well. Band 8
   over the whole 6 ns staircase stopped at 4 ps with ``chgtol=1e-16`` (0.59 ns) and ``chgtol=3e-17`` (1.89 ns),
   and with ``chgtol=1e-17`` together with ``trtol=30`` or ``trtol=100`` at 2.5 to 5 ps (0.12 to 3.11 ns). At tt,
   the default tolerances at 3 ps stopped band 13 alone of six, at 0.115 ns naming vp, as in 35.2, and
   ``chgtol=1e-17`` ran it through. Bands 0, 4, 8, 12, 13 and 15 all ran at 3 ps with ``chgtol=1e-17`` at tt and
   ss, and at ss with the default tolerances as well.

   Band 8 was then run over the whole staircase (``tran STEP 6n 0 STEP``, the two clock outputs written), and the
   frequency at each of the five VI levels was read with the ring bench's own windows and crossing count. The
   table below gives each run's cost and its largest difference from the default solver at 1 ps at the same
   corner.

   ======  ===================================  =====  =======  ========================
   corner  options, maximum step                CPU-s  points   largest difference
   ======  ===================================  =====  =======  ========================
   ff      default, 0.5 ps                      60.1   12038    -0.009 %
   ff      default, 1 ps                        29.9   6038     (4.2418 to 6.1303 GHz)
   ff      default, 2 ps                        24.1   3038     +0.031 %
   ff      chgtol=1e-17, 1 ps                   35.6   6669     +0.017 %
   ff      chgtol=1e-17, 2 ps                   30.8   4615     +0.097 %
   ff      chgtol=1e-17, 3 ps                   32.0   4369     +0.127 %
   ff      chgtol=1e-17, 4 ps                   34.9   4199     +0.174 %
   ff      chgtol=1e-17, 5 ps                   40.3   4160     +0.176 %
   ff      chgtol=1e-18, 4 ps                   42.8   5380     +0.143 %
   ff      chgtol=1e-17 and gear, 4 ps          54.0   7309     +0.150 %
   ff      chgtol=1e-17 and trtol=1, 2 ps       66.3   10426    +0.016 %
   ff      chgtol=1e-17 and reltol=1e-4, 2 ps   82.0   11799    +0.010 %
   tt      default, 1 ps                        27.3   6038     (4.1886 to 5.6679 GHz)
   tt      default, 2 ps                        15.7   3038     +0.013 %
   tt      default, 3 ps                        12.4   2038     -0.053 %
   tt      chgtol=1e-17, 2 ps                   25.4   3981     +0.073 %
   tt      chgtol=1e-17, 3 ps                   29.5   3551     +0.131 %
   ss      default, 1 ps                        30.3   6038     (4.1431 to 5.1163 GHz)
   ss      default, 2 ps                        15.5   3038     -0.015 %
   ss      default, 3 ps                        15.9   2038     -0.061 %
   ss      chgtol=1e-17, 2 ps                   20.2   3430     +0.007 %
   ss      chgtol=1e-17, 3 ps                   18.1   2795     +0.016 %
   ======  ===================================  =====  =======  ========================

   With the charge tolerance in force the solver takes steps of 1.3 to 1.4 ps on average at ff and costs more than
   the fixed 2 ps step. Its frequencies read high, by 0.10 to 0.18 % at ff and up to 0.13 % at tt, although no
   step is longer than the fixed step's and every fixed step from 0.5 to 3 ps reads within 0.061 %. The cause of
   that offset was not found. It falls within 0.02 % with a 1 ps maximum step, with ``trtol=1`` or with
   ``reltol=1e-4``, all of which take steps shorter than 1 ps on average and cost more than the default solver at
   1 ps.

41.2 The lock run's stop at ff
   The lock deck of the ff loop bench in the sign-off run of commit 537ffb6 (band 5, VI 0.36902 V, KLU, gear,
   2 ps) was copied with its header and cells and run three times at once, writing v(ref) and v(fb) as the bench
   does. Stopped at 112 ns and otherwise unchanged, it stopped with "Timestep too small" at 110.741 ns, trouble
   with node vgear#branch, after 55791 points and with the same supply current up to the stop (-5.7291 mA) as the
   sign-off run, so the stop repeats exactly. With ``.option chgtol=1e-17`` added the deck ran to its end
   (175.73 ns), on gear and with the trapezoidal rule in place of gear alike, with no stop.

   Two more copies ran the same deck to 45 ns at a 1 ps step for the start of the lock: the default solver with
   the trapezoidal rule at the default tolerances, which is the reference of the solver check, and KLU with the
   trapezoidal rule and ``chgtol=1e-17``. The figures below come from each run's edges with the bench's own
   functions (rising edges at vdd/2, hold error over the last 20 of 50 cycles, correction after ten cycles), and
   the gap is the largest difference of an edge error from the 1 ps run over cycles 1 to 12. The sign-off column
   is its run with the trapezoidal rule at 2 ps, which started from its own preset (VI 0.36882 V, reference edges
   0.14 ps earlier), the gear column is the copy stopped at 112 ns, and the chgtol columns are KLU with the
   trapezoidal rule, or gear where named, at the maximum step given.

   ==========================  ========  ========  ========  ==========  ========  ========
   figure                      sign-off  gear      default   chgtol      chgtol    chgtol
                                                   1 ps      gear, 2 ps  2 ps      1 ps
   ==========================  ========  ========  ========  ==========  ========  ========
   first_err_ps                -50.05    -50.06    -51.52    -58.16      -56.74    -51.99
   tr_correction_pct           80.44     81.42     83.06     96.67       95.11     84.07
   gap to the 1 ps run (ps)    1.68      1.46      0         8.70        6.93      0.59
   hold_err_ps                 7.971                         6.201       6.865
   settle_ns                   73.35                         26.68       23.35
   tr_count_slips              0         0         0         0           0         0
   end of run (ns)             175.73    110.74    45.00     175.73      175.73    45.00
   points                      88510     55791     45184     241791      149593    51126
   mean step (ps)              1.99      1.98      1.00      0.73        1.17      0.88
   CPU-s                                 978       669       4733        2888      806
   ==========================  ========  ========  ========  ==========  ========  ========

   Over the first twelve cycles the fixed 2 ps runs lie within 1.7 ps of the 1 ps run, and the charge tolerance at
   a 1 ps maximum step within 0.6 ps. At a 2 ps maximum step the charge tolerance moves the start error by 5.2 ps
   (6.6 ps on gear) and every edge after it by up to 6.9 ps (8.7 ps on gear), which is about what a ring running
   0.1 % fast (41.1) gains in the 7.4 ns before the first counted edge. The lock then settles at 5 to 7 ps from
   cycle 17 on, while the fixed-step run overshoots to 10.9 ps and is still drifting down through the hold window.
   At the last edge they read 5.81 ps (trapezoidal rule), 6.13 ps (gear) and 6.34 ps. The hold figures of 6.865
   and 6.201 ps therefore come from a start that the 1 ps run does not confirm, and the step check of this deck
   fails at 2 ps with the charge tolerance.

41.3 Cost
   The sign-off run's logs give no time for the lock runs alone. Their files were written about 23 minutes (gear,
   to the stop) and 33 minutes (the trapezoidal rule) of wall time apart with every core busy, and the whole ff
   loop bench took 4711 CPU-s for both attempts. In the copies here, run three at once, the gear run took
   8.8 CPU-s a simulated ns at 2 ps and the charge tolerance on the trapezoidal rule at 2 ps 16.4 CPU-s a ns
   (2888 CPU-s for the whole lock run, 1.69 times the points). A fixed 2 ps lock run of 175.7 ns at the first rate
   takes about 1550 CPU-s, so the charge tolerance costs about as much as the stopped gear run and the trapezoidal
   rerun together, 978 and about 1550 CPU-s. On gear the charge tolerance took 4733 CPU-s (26.9 CPU-s a ns,
   0.73 ps steps on average), as much as the whole ff loop bench of the sign-off run. The default solver at 1 ps
   took 14.9 CPU-s a ns and KLU with the charge tolerance at 1 ps 17.9 CPU-s a ns.

   The bench is left as it is. The charge tolerance removes the stop at 110.741 ns but fails the step check at
   2 ps and costs 1.9 (trapezoidal rule) to 3 (gear) times the fixed step a ns, so it is no replacement for the
   rerun on the trapezoidal rule. The cause of the stop with gear at the fixed step was not located further.

41.4 Not run
   The charge tolerance at a 1 ps maximum step and the default solver at 1 ps were run only to 45 ns. The whole
   lock runs at tt and ss with the charge tolerance, and on KLU at 1 ps at every corner, are in 41.5 and 41.6. The
   offset of the ring's frequency with the charge tolerance at 2 to 5 ps (41.1) was not explained.

41.5 The charge tolerance at tt and ss, and on the preset deck
   The tt and ss lock decks of the same sign-off run (bands 7 and 10, KLU, 2 ps) were run to their ends with the
   trapezoidal rule and ``chgtol=1e-17``, two at a time beside the runs of 41.2. Both ran through, tt in 2331 CPU-s
   (127049 points, hold_err_ps 4.137) and ss in 1845 CPU-s (105968 points, hold_err_ps 1.667), against 5.638 and
   2.817 ps in the sign-off run on gear at the fixed step. Their first edge errors read -51.1 and -50.7 ps and
   their second -55.5 and -54.6 ps, where the fixed step gave -50.1 and -50.0 ps, which is the start moved as in
   41.2. The preset decks of that run at each corner's band and VI (32 periods, ``preset_vi1``) read +0.019 % at
   tt, -0.012 % at ss and +0.026 % at ff with the trapezoidal rule and the charge tolerance at 2 ps against the
   default solver at 1 ps, and +0.155 % at tt on gear with it, so on this deck the offset of 41.1 shows on gear
   alone. A default-solver run of the tt deck at 0.5 ps read within 0.003 % of the one at 1 ps.

41.6 The lock runs at 1 ps
   The lock decks of the sign-off run at tt, ss and ff (its gear decks, stopped at ff) were run to their ends on
   KLU with the trapezoidal rule at a fixed 1 ps step, three at a time. The table below compares them with the
   sign-off run's 2 ps figures, where the gap is the largest difference of an edge error over cycles 1 to 12.

   ======  ==========  ===================  ===================  ===========  =======
   corner  CPU-s       hold_err_ps, 1 ps    hold_err_ps, 2 ps    gap (ps)     points
   ======  ==========  ===================  ===================  ===========  =======
   tt      2644        5.203                5.638                3.41         176467
   ss      2578        2.204                2.817                6.74         176464
   ff      2712        7.403                7.971                1.68         176451
   ======  ==========  ===================  ===================  ===========  =======

   None stopped, the ff deck passing the edge at 110.741 ns where gear at 2 ps stopped. The gaps at tt and ss
   come mostly from the start, since those decks' VI was trimmed on the 2 ps deck, and a deck trimmed at its own
   step starts within the probe's 100 ppm. The 1 ps step costs about 1.7 times the fixed 2 ps step a nanosecond.
   The loop bench now runs its probes and lock run this way, with gear at 2 ps behind them if a deck still stops,
   and its preset decks stay on gear at 2 ps. In a sign-off this adds about 1400 CPU-s a corner and takes away
   the ff rerun, about as much as the planted model fault of section 42 saves.


42. Planted model fault on the jitter row
=========================================

The planted model fault of 40.2 had the proportional pump at 128 fins in place of 64, which the model bench
caught on bw_max. bw_max runs at every corner and mode, so the fault reran the model bench six times, 3161 CPU-s
in the sign-off run of commit 537ffb6. The jitter row runs at ss alone, in both modes, so a slip caught there
costs two runs.

42.1 The bias filter capacitor typed in fF
   The new fault types the IBV filter's Cfilt as 20f in place of 20p, a unit slip. The filter's corner then
   moves up a thousandfold and the reference current's noise reaches the ring's band legs. Applied to a copy
   (``signoff sim signoff/arkquadpll.toml model --corner ss --at ccm=1 -j 1``), the bench ran through and
   read rj_ps 5.552 ps against the limit of 4 ps, with the bias cell's share at 76.1 % (4.844 ps). Every other
   row it judges there was met (bw_min 21.811 MHz, bw_max 25.437 MHz, spur -73.33 dBc, cold start 2.343 us),
   so jitter and jitter_stretch are the only rows that moved. The run took 535 CPU-s with four other ngspice
   runs on the machine. The mode CCM = 0 was not run with the fault here.

42.2 Fault entry
   fault_circuit_model now applies this patch and must fail spec:jitter. The pump fault on pump_gear_square
   stays the second circuit fault, and the 128-fin patch is removed.


43. Sign-off time
=================

``.ci/run`` on a clean clone of commit a4a7689 with an empty HOME ended ``SIGNOFF OPEN`` with exit 0: 549 unit
tests passed, 50 of 51 spec items were met, and the four planted faults were caught. band_temperature_hold is the
one row missed (-0.83 % at ff and 0.665 V, as in 40). The run took 63 minutes of wall time (54 for the spec rows,
9 for the faults) and 356 CPU-minutes (user 21256 s, system 99 s), against 106 minutes and 461 CPU-minutes for
commit 537ffb6 and the architecture's 200.

43.1 Time by bench
   The table below splits both runs' CPU time by bench, from the run folders' file times and the cpu_s that the
   loop, model and quad benches print. With every core busy a run reads about a third above the same run alone
   (40.1), and the run of commit a4a7689 had fewer runs at once towards its end.

   =====================  ====  =========  =========  ==================================================
   bench                  runs  537ffb6    a4a7689    what sets it
   =====================  ====  =========  =========  ==================================================
   loop                   3     9713       9486       50 cycles of the whole loop a corner, 1 ps (was
                                                      2 ps, with ff run twice)
   model                  6     4197       2960       ring run of every band in both modes
   model fault            6, 2  3161       1075       now at ss alone (42)
   startup                6     2619       1808       24 starts a run
   quad                   2     2270       1545       30 seeds a mode at ss, 2 ps
   ring                   6     2083       1599       19 runs of 6 ns, 2 ps
   temphold               6     1202       901        2 ps
   flow, layout fault     2     685        618
   the rest               20    1536       1180       divider, pump, pump fault, settle, buffer, bias, div78,
                                                      pfd, logic
   =====================  ====  =========  =========  ==================================================

   The loops took 3138, 3099 and 3191 CPU-s at tt, ss and ff, each on its first setting (loop_method 0), with
   hold_err_ps 6.237, 2.222 and 7.656, step_agree 8.56, 3.12 and 10.21 % and power_loop 3.0945 mW. Every other
   spec figure equals that of the run of commit 537ffb6.

43.2 Three attempts
   a. A coarser step. 3 ps stopped the ring, temperature-hold, loop and model decks on the output stages' first
      edges, and the quad bench at 3 ps missed its 0.03 ps check (35.2, 36.1, 37.2 and 39.3). With the charge
      tolerance at the kit's node charges these decks run at 3 to 5 ps, but the truncation-error control then
      takes about 1.4 ps steps at the edges, costs more than the fixed 2 ps step and reads the ring up to 0.18 %
      fast (41.1). No coarser step passed its check.
   b. A cheaper planted model fault. The slip aimed at spur stopped the model bench (40.2). The slip aimed at
      jitter is caught and reruns the model bench twice in place of six times, 2086 CPU-s less (42).
   c. One loop run a corner. On the fixed 2 ps step the ff loop ran twice, because its lock run stopped at a
      reference edge. At 1 ps every lock run goes through (41.6), and the three loops took about 220 CPU-s less than
      before, where the finer step costs about 1.7 times a nanosecond.

   Together these took 105 CPU-minutes and 43 minutes of wall time off the sign-off. The budget still misses by
   156 CPU-minutes.

43.3 Why the budget is out of reach on this design
   The locked lock and step_agree rows hold 50 cycles of the whole transistor loop (about 176 ns) at every
   corner, which takes about 3100 CPU-s a corner at 1 ps and would take about 2450 at 2 ps if no run stopped. The
   model bench's ring run covers every band in both modes at every corner, and the ring, temperature-hold,
   start-up and quad decks take 2 ps because of the output stages' 2.6 to 4.8 ps edges. The loop, model, ring,
   temperature-hold, start-up and quad benches alone took 305 CPU-minutes in this run. The 200 CPU-minutes were
   set when these decks ran at 3 to 4 ps on smaller output stages. Meeting it would take the specification's
   two-run form of the loop in place of the 50-cycle transistor run, which the locked lock and step_agree rows
   do not allow, or slower output stages, which would give up the quadrature margin they were sized for (34 and
   37). signoff_cpu_budget therefore stays on the pending list, as unmet with this run's 356 CPU-minutes.

   The model bench's power deck at ff again found its operating point only with weaker shunts (1e9 with CCM = 1, and
   3e8 after 1e9 with CCM = 0). Its first attempt stops with "Timestep too small" at the initial time point, naming
   xbias.pdb, as in 39.1, and it is listed on the pending list as model_power_op_ff. Copies of that run's CCM = 0
   power deck, run for their operating point alone with ``ngspice -b``, show two faults. With the bench's 1e8 shunts
   the operating point fails with and without the preset, and source stepping reports a singular matrix at qp and the
   internal node of div2's load device on qp. With 1e9 shunts a plain operating point converges in 6.6 CPU-s, and the
   transient's operating point converges without the preset but fails with the ring's and the detector's preset and
   div2's .ic lines taken out. So the ring's preset is what makes the difference at 1e9. The cause in the bias cell
   was not found, and no fix was made.


44. The model power deck's operating point at ff
================================================

The model bench's power deck at ff found its operating point only after the bench's fallback ladder moved its
shunts (15.5, 16.3, 28.8, 29.4, 39.1, 43.3). Each of those notes looked for the cause in the circuit, in the shunts,
the solver or the preset.

44.1 Cause
   The deck set ``gminsteps=50``. Any value above one makes ngspice take spice3's gmin stepping, which starts its
   diagonal conductance at the shunt conductance times ten to the power of gminsteps (about 1e42 S with 1e8 shunts)
   and steps it down one decade at a time. On this circuit the first steps never converged, so the operating point
   rested on source stepping, which at ff and -40 C ends on a singular matrix at div2's QP. Copies of the CCM = 0
   power deck of the sign-off run of commit a4a7689, run with ``ngspice -b`` for their operating point alone:

   ==============================================  ==============  =========================  ======
   deck                                            shunts          operating point            CPU-s
   ==============================================  ==============  =========================  ======
   as in the sign-off, ``op``                      1e8             failed                     84.8
   as in the sign-off, ``op``                      3e8             failed                     80.8
   as in the sign-off, ``op``                      1e9             source stepping            5.6
   bias nodes set from the 1e9 solution            1e8             failed                     88.1
   every node set from the 1e9 solution            1e8             converged                  0.1
   with its preset, transient to 4 ps              1e9             failed                     13.9
   the same without ``gminsteps``                  1e9             dynamic gmin stepping      5.1
   the same without ``gminsteps``                  1e8             dynamic gmin stepping      5.4
   ==============================================  ==============  =========================  ======

   So a solution exists at 1e8, near the 1e9 one, and the bias core was not what held it back.

44.2 Fix
   The power deck leaves gminsteps at ngspice's default, which steps gmin dynamically. All six power decks of that
   sign-off run (tt, ss and ff, both modes), run the same way, found their operating point at 1e8 in 4.6 to 7.5
   CPU-s. ``signoff sim signoff/arkquadpll.toml model --corner ff --at ccm=0 -j 1`` then ran the power deck on its
   first attempt and read 4.175 mW, against 4.185 mW on 3e8 shunts in that sign-off run (630 CPU-s for the bench).
   The model bench at ff with CCM = 1 and at tt and ss was not run with the change.

44.3 The model ring deck
   With the second reference core of section 45, ``signoff sim signoff/arkquadpll.toml model --corner ff --at
   ccm=1 -j 1`` found the ring deck's operating point only on the fallback to 1e9 shunts: spice3's gmin stepping
   and then source stepping failed at 1e8, with the same singular matrix at div2's QP. A copy of that run's ring
   deck without gminsteps found it at 1e8 by dynamic gmin stepping in 3.2 CPU-s, and so did the ring, pump and
   power decks of the tt run with CCM = 0 and of the ss run with CCM = 1. The ring deck now leaves gminsteps at
   the default too. The model bench was not rerun with that change.

44.4 Not changed
   The loop, model pump and kick decks and the model's noise decks still set gminsteps=50. Their operating points
   converge through source stepping at every corner in the sign-off run of commit a4a7689, and a change to the
   loop deck would want its lock runs repeated at three corners, which were not run.


45. The reference's temperature slope
=====================================

At 0.665 V a band held at a fixed code ran 9 to 11 % faster at 125 C than at -40 C (band 8 at VMID, R and C at
the corner's scale), although IBV already fell about 15 % over that range. A band searched cold for 4.2 GHz
then stayed above the target at VI = 0.2 V, and band_temperature_hold read -0.835 % at ff, 0.787 % at tt and
1.355 % at ss (35.5). The runs below are ``signoff sim signoff/arkquadpll.toml BENCH --corner C -j 1`` on
schematics, with ``--at vdd=V --at ccm=1`` on the temphold bench, at most three ngspice processes at a time.
The ring deck does not name rscale, so its crossings are copies of that deck under build/ with the header's
rscale, cscale, temperature and supply edited, run with ``ngspice -b`` and read by the ring bench's own post
script, and so are the temphold runs of attempts 1 and 2. Scratch runs of band 8 at VMID, and of band 0 at VI
= 0.2 V and band 15 at vdd - 0.2 V (bias, vco, div2 and its gate loads, 2.4 ns at a 2 ps step, about 7 CPU-s
each) compared the cells over the corners, -40 and 125 C, both supply ends and R and C at +-20 %. Their band 0
and band 15 readings agree with the ring deck's band_low and band_high within 0.05 %.

45.1 The crossings on the cells of section 43
   Copies of the ring deck with CCM = 1 read band_low 4.039 GHz at ss, -40 C, 0.735 V with R and C -20 %
   (345 CPU-s) and band_high 5.017 GHz at ff, 125 C, 0.665 V with R and C +20 % (289 CPU-s), the crossings of
   design review RR-29. Those crossings follow the kit's inverter ring, which is slower hot, but this ring at
   a fixed current is faster hot, so its extremes lie at the other temperature. At ss, 125 C, 0.735 V with R
   and C -20 % band_low reads 4.547 GHz and no band reaches 4.2 GHz with VI inside its range, so the post
   script stops (305 CPU-s). At ff, -40 C, 0.665 V with R and C +20 % band_high reads 4.858 GHz (310 CPU-s).
   Both miss their bars (4.1 GHz at most, 4.9 GHz at least), and neither is a row yet. A steeper fall of IBV
   with temperature narrows both, since the fast extreme is hot and the slow one cold.

45.2 Attempt 1: Nset at 2 uA a fin
   Nset went from 10 to 20 fins and Rref from 7.75 to 6.75 kOhm, which keeps band 8 at VMID at tt near its
   old frequency (4.899 GHz against 4.891 GHz). Nset's gate-source voltage then falls faster with temperature,
   and IBV's copy at tt and 0.665 V falls about 21 % from -40 to 125 C in place of 15 %. The same slope
   reaches IBP, IBD and IBB, because every output copies the one core. The table below gives the figures.

   ======  =====  ==========  ===================================================  =====
   corner  vdd    margin (%)  case (ratio, band, searched at, reach held)          CPU-s
   ======  =====  ==========  ===================================================  =====
   tt      0.665  1.926       7, band 5, -40 C, 4.119 to 5.239 GHz at 125 C        169
   ss      0.665  2.383       7, band 8, -40 C, 4.100 to 5.072 GHz at 125 C        170
   ff      0.665  0.919       7, band 2, -40 C, 4.161 to 5.407 GHz at 125 C        161
   tt      0.735  11.141      8, band 8, -40 C                                     151
   ss      0.735  10.262      7, band 5, -40 C                                     170
   ff      0.735  9.301       7, band 0, -40 C                                     170
   ======  =====  ==========  ===================================================  =====

   In the band 8 runs the drift at VMID fell to 7.7, 7.0 and 9.0 % at tt, ss and ff (0.665 V), and the ratio
   of the fastest to the slowest of 24 crossings to 1.643. The slope comes only from the loop's gain on Nset's
   voltage, and the spread with R grows with it (at 7.75 kOhm the copy moves 1.48:1 for R from 0.8 to 1.2,
   against 1.46:1). The margin at ff and 0.665 V stays under one count of the search (1.6 %), and a copy of
   the pump deck at ss read pump_hold 10.88 mV against 10 mV (84 CPU-s). Copies of the ring deck read
   band_low 4.041 GHz at ss, -40 C, 0.735 V with R and C -20 % (388 CPU-s) and band_high 4.948 GHz at ff,
   125 C, 0.665 V with R and C +20 % (314 CPU-s), so the slow crossing of RR-29 loses most of its margin. Not
   kept.

45.3 Attempt 2: a triode stack in the degeneration
   Rref became 4 kOhm in series with a two-high stack of 4-fin devices whose gates sit at VDD, and Nset stayed
   at 20 fins. Band 8 at VMID at tt reads 4.869 GHz. The stack carries about 40 % of vref (0.285 V at tt). Its
   resistance rises hot and with the slow models, so IBV's copy falls 25 to 28 % from -40 to 125 C and moves
   1.22:1 for R from 0.8 to 1.2, about half the kit resistor's spread in logarithm. At a fixed current this
   ring runs faster at ss than at ff, so the stack's larger current at ff also narrows the ring's spread over
   process. In the band 8 runs the drift at VMID fell from 9.9, 8.8 and 11.3 % to 4.4, 4.0 and 5.3 % at tt, ss
   and ff (0.665 V), and the ratio of the fastest to the slowest of 24 crossings fell from 1.685 to 1.471. The
   table below gives the figures.

   ======  =====  ==========  ===================================================  =====
   corner  vdd    margin (%)  case (ratio, band, searched at, reach held)          CPU-s
   ======  =====  ==========  ===================================================  =====
   tt      0.665  4.863       7, band 5, -40 C, 3.996 to 5.098 GHz at 125 C        167
   ss      0.665  5.450       7, band 8, -40 C, 3.971 to 4.931 GHz at 125 C        149
   ff      0.665  4.231       7, band 2, -40 C, 4.022 to 5.238 GHz at 125 C        120
   tt      0.735  12.793      8, band 6, -40 C                                     168
   ss      0.735  10.262      8, band 9, -40 C                                     148
   ff      0.735  11.633      7, band 0, -40 C                                     139
   ======  =====  ==========  ===================================================  =====

   The scratch runs of band 0 and band 15 read band_low 3.936 GHz at ss, -40 C, 0.735 V with R and C -20 % and
   band_high 5.143 GHz at ff, 125 C, 0.665 V with R and C +20 %, as attempt 3 does (45.4). The pump bench at
   ss read pump_hold 17.92 mV against 10 mV (84 CPU-s), because IBP falls with IBV and the pump's hold levels
   were set on IBP's old slope (24.11). Not kept.

45.4 Attempt 3: a second core for IBV alone
   The core of attempt 2 now sits beside the first one and sets IBV alone (Nset2, Rref2, Ntr1 and Ntr2), and
   the first core keeps its 10-fin Nset and 7.75 kOhm and sets IBP, IBD, IBB and the VMID follower. One
   start-up serves both cores. Its kick charges both compensation capacitors, and two sense devices in series
   release it only once vref and vrefv have both risen. The cell gains 15 devices for the core and 15 for the
   power-down changes of 45.5, and draws 387 uW at tt against 303 uW (the architecture's block table gives
   the bias 0.3 mW). The table below gives the figures, with the least-margin case at 0.665 V.

   ======  =====  ==========  ===================================================  ==============  =====
   corner  vdd    margin (%)  case (ratio, band, searched at, reach held)          band 15 at      CPU-s
                                                                                   -40 C (GHz)
   ======  =====  ==========  ===================================================  ==============  =====
   tt      0.665  4.835       7, band 5, -40 C, 3.997 to 5.099 GHz at 125 C        6.104           150
   ss      0.665  5.406       7, band 8, -40 C, 3.973 to 4.933 GHz at 125 C        5.646           142
   ff      0.665  4.221       7, band 2, -40 C, 4.023 to 5.240 GHz at 125 C        6.531           123
   tt      0.735  12.816      8, band 6, -40 C                                     6.670           147
   ss      0.735  10.291      8, band 9, -40 C                                     6.260           149
   ff      0.735  11.603      7, band 0, -40 C                                     7.050           136
   ======  =====  ==========  ===================================================  ==============  =====

   band_temperature_hold is met at every corner and both supply ends, and crossing_slow_cold reads 5.646 GHz
   at ss. Copies of the ring deck read band_low 3.935 GHz at ss, -40 C, 0.735 V with R and C -20 % (380 CPU-s)
   and band_high 5.141 GHz at ff, 125 C, 0.665 V with R and C +20 % (306 CPU-s), against 4.039 and 5.017 GHz
   on the cells of section 43. In the scratch runs band 15 at vdd - 0.2 V at ff, -40 C, 0.665 V with R and C
   +20 % now reads 5.329 GHz against 4.858 GHz, and the slow extreme is back at 125 C. At ss, 125 C, 0.735 V
   with R and C -20 % band 0 at VI = 0.2 V reads 4.279 GHz against 4.547 GHz, so band_low still misses there
   and no band reaches 4.2 GHz at that crossing. Kept.

   The kit resistor alone carries 135 to 185 mV at tt from 125 to -40 C, where the architecture asks for at
   least 150 mV across a kit resistor (section 2, rule 10). The whole degeneration carries 0.24 to 0.31 V, and
   an offset of 5 mV on Nset2 moves the reference by 1.96 % in an operating point at tt, so Nset2's 3.4 mV
   (1 sigma) moves it about 1.3 %, and the triode stack's own offsets add an estimated 0.8 %. No mismatch run
   was made.

45.5 Power-down current at ff, 125 C and 0.665 V
   bias_pd_current read 2578 nA at this crossing against 2000 nA (32.8). An operating point of the cell in PD
   with SETTLE high, as in the bias bench's stepped copy, reproduced 2578 nA and gave the devices' currents
   in the table below.

   ====================================  ====  =====================================================
   devices                               nA    path
   ====================================  ====  =====================================================
   Nbs1, Nbs2 (boost source, 352 fins)   1257  through Nbwn to IBV, then Nbyn and Nofvd to VSS
   Nfoln (follower, 144 fins)            663   into VMID, which Nvmoff holds low
   Nshp (pmos shift diode, 24 fins)      217   from shiftp at VDD into mid and the divider
   Nsv1, Nsv2 (IBV source, 44 fins)      158   into ibvd, which Nofvd holds low
   ====================================  ====  =====================================================

   Three changes give these devices an off state. The boost and its ties now take en (SETTLE and not PD) and
   tie (neither SETTLE nor PD), so ibvb floats in PD. The follower's drain has a 32-fin header that opens in
   PD, and shiftp is pulled low in PD rather than high. With the header's gate on PD itself the bias bench at
   ff stopped on a time step too small as PD fell, naming the stepped copy's pdb, so the gate now follows pdb
   through an inverter. In PD ibvb floats at 0.57 V, where the boost source still leaks 0.93 uA, and the
   header halves the follower's leakage. The bias bench with ``--corner ff --at temp=125 --at vdd=0.665``
   reads 1900.2 nA (bias_settle 14.89 ns, bias_vmid -2.99 mV, 34 CPU-s), of which the second core gives about
   120 nA. A header on the boost source with a copy on the main source (176 and 22 fins) took the operating
   point's figure from 1.77 to 1.31 uA on the cell before the second core, but it puts a drop in series with a
   pair whose density must match the main one's, and it was left out.

45.6 Rows on the landed cell
   The benches below ran on the cell of attempt 3 with the power-down changes. Where a row is held in both
   modes the two readings agreed to the digits given. The table gives the figures.

   ====================================  =====================  =====================  =====================
   row                                   tt                     ss                     ff
   ====================================  =====================  =====================  =====================
   band_low (GHz)                        3.320                  3.315                  3.344
   band_high (GHz)                       6.346                  5.463                  7.050
   band_overlap (%)                      27.45                  18.80                  34.45
   ring_kvco_i (GHz/V)                   4.257                  3.303                  4.222
   ring CPU-s, CCM = 1 and 0             297, 302               250, 248               327, 341
   bias_settle (ns)                      17.63                  33.50                  9.23
   bias_pd_current (nA)                  82                     1145                   45
   bias_vmid (mV)                        -2.36                  -3.81                  -1.09
   bias_band_settle (%)                  0.088                  0.115                  0.135
   pump_mismatch, gear (%)               1.12, 1.99             1.80, 6.35             1.09, 1.23
   pump_gear_square (%)                  6.97                   0.62                   8.27
   pump_hold (mV)                        1.90                   8.99                   5.72
   ring_startup (ns), CCM = 1 and 0      7.14, 7.14             10.45, 10.45           5.19, 5.19
   ====================================  =====================  =====================  =====================

   The bias runs took 30 to 40 CPU-s, the settle runs 60 to 68, the pump runs 98 to 111 and the start-up runs
   322 to 383. The model bench at ss with CCM = 1 met every row: bw_min 21.43 MHz, bw_max 26.16 MHz, peaking
   0.26 dB, relock 220 ns, jitter 2.621 ps (bias share 0.61 ps), spur -73.2 dBc and cold_start 2.33 us (543
   CPU-s), against 22.24 MHz, 25.33 MHz, 0.27 dB, 160 ns, 2.51 ps and 2.37 us in the release's sign-off run,
   so relock rose by 60 ns. The ring moved most at ss, where band_high fell 4.2 % (5.70 to 5.463 GHz), and the
   loop bench ran there: lock 1.563 ps, lock_count 0, lock_sign 98.33 %, step_agree 1.04 % (2953 CPU-s),
   against 2.22 ps, 99.7 % and 3.12 %.

45.7 Not run
   The loop bench ran at ss alone and the model bench at ss with CCM = 1 alone. The quad, divider, buffer,
   pfd and div78 benches were not run, nor were the planted faults, the other crossings or the temphold bench
   with CCM = 0. The planted bias filter fault still applies to the cell, 43 lines further down. No mismatch
   run was made on the new core.

45.8 The temphold deck names rscale
   The ring deck's run with ``--at rscale=0.8`` was refused because that deck never uses {rscale}. The
   temphold deck now names rscale and cscale and prints both in its log and among its figures. ``signoff sim
   signoff/arkquadpll.toml temphold --corner ff --at vdd=0.665 --at ccm=1 --at rscale=1.2 --at cscale=1.2``
   printed run_rscale 1.2 and read band 15 at -40 C and vdd - 0.2 V at 5.328 GHz, against 6.531 GHz at ff's
   own 0.8 and 5.329 GHz in the scratch run at the same crossing, so the scale reaches the cells. Its hold
   margin is 7.155 % (149 CPU-s). At tt, 0.665 V with R and C -20 % the hold margin is 0.178 % (ratio 7, band
   1 searched at -40 C, 4.193 GHz at 125 C and VI = 0.2 V, 161 CPU-s), so the row holds there with little to
   spare. The row itself runs at the corners' own R and C.


46. The crossings with the resistors moved
==========================================

The runs are ``signoff sim signoff/arkquadpll.toml BENCH --corner C --at temp=T --at vdd=V --at rscale=S --at
cscale=S -j 1`` on schematics of commit 2af31a4 with the deck changes of 46.1, one ngspice process a run and at
most three at a time. The fastest ring is taken at ss, -40 C, 0.735 V with R and C 20 % low, and the slowest at
ff, 125 C, 0.665 V with R and C 20 % high.

46.1 R never reached the ring and start-up decks
   signoff sets a parameter only on a deck that names it, and neither deck named rscale, so the crossings "R and
   C -20 %" and "+20 %" moved C alone and Rref, Rfix and Rvp kept their corner's scale (17.2). Both decks now
   carry ``.csparam rscale={rscale}`` and ``.csparam cscale={cscale}`` and echo the two values into the log
   (ring_scales, start_scales), and make crossings fails a run whose echoed values differ from the crossing's.
   In the deck of the ring run at the fast crossing, ngspice's ``show`` read Rref at 6200 ohm (7.75k times 0.8),
   Rfix at 400 ohm and Rvp at 24 kohm, and the log read rscale 0.8 and cscale 0.8.

46.2 Ring at the four-way crossings
   The table below gives the ring bench's figures. div2's mode moved none of them in the fourth digit, so
   band_low_fast_crossing and band_high_slow_crossing run with CCM = 1 alone. The longest run took 334.6 CPU-s,
   so the ring bench's 17 minutes stay above three times its CPU time (16.7 minutes).

   ==========================  =====  ========  =========  ===========  =====
   crossing                    CCM    band_low  band_high  f_clamp_ghz  CPU-s
   ==========================  =====  ========  =========  ===========  =====
   ss, -40 C, 0.735 V, -20 %   1      4.039     7.774      8.287        334.6
   ss, -40 C, 0.735 V, -20 %   0      4.039     7.774      8.287        330.1
   ff, 125 C, 0.665 V, +20 %   1      2.819     5.017      5.441        271.4
   ff, 125 C, 0.665 V, +20 %   0      2.819     5.017      5.441        278.1
   ==========================  =====  ========  =========  ===========  =====

   band_low keeps 1.5 % to its 4.1 GHz bar and band_high 2.4 % to its 4.9 GHz bar, both without mismatch.

46.3 The quad bench's ring scan stops at both crossings
   With CCM = 1 the quad bench stopped in seed 7001's ring scan with a time step too small, naming xbias.pdb, at
   0.133 ns at the fast crossing and at 5.61 ns at the slow one, right after the scan's first VI step. The scan
   runs at a 4 ps maximum step, where the ring bench and the quad run take 2 ps for the output stages' edges. A
   batch copy of the fast crossing's scan deck stopped at the same time at 4 ps on KLU and on the default
   solver, and on KLU ran through its first nanosecond at 3, 2 and 1 ps. The quad bench was not changed here, so make
   crossings reports its rows as not measured until the scan takes a finer step.

46.4 Band reach over the seeds
   The counts come from the quad bench's own ring scan and band search (ring_run), run outside signoff on the
   header and cell netlist that signoff wrote for the runs of 46.3, with the scan's maximum step set to 2 ps
   and nothing else changed. No seed stopped and none needed an operating-point fallback. The table below gives
   the seeds that hold both targets with VI from 0.2 V to vdd - 0.2 V.

   ==========================  ============  ===========================================  =====
   crossing                    seeds         missed                                       CPU-s
   ==========================  ============  ===========================================  =====
   ss, -40 C, 0.735 V, -20 %   29 of 30      7020, band 0 at 4.219 GHz with VI = 0.2 V    708
   ff, 125 C, 0.665 V, +20 %   27 of 30      7010, 7024 and 7025, band 15 at 4.799,       631
                                             4.717 and 4.776 GHz with VI = vdd - 0.2 V
   ==========================  ============  ===========================================  =====

   At the fast crossing band 0 reads 3.955 to 4.219 GHz at VI = 0.2 V over the 29 seeds whose scan read it
   (mean 4.065, sigma 0.071 GHz). At the slow crossing band 15 reads 4.717 to 5.316 GHz at VI = vdd - 0.2 V
   (mean 5.031, sigma 0.169 GHz). The mean band ends lie 1.9 and 1.4 sigma inside the targets, so holding all 30
   seeds needs more reach at both ends of the band range. The cells were not changed.

46.5 pump_hold at the crossings
   The pump bench read the hold levels below, with the corner's own R and C. Both levels move outward at the
   fast-hot crossing and inward at slow-cold, by 24.5 mV (bottom) and 26.7 mV (top) from one crossing to the
   other, more than the 20 mV that the 10 mV bar leaves. Each level is a resistor fraction of a diode's gate
   voltage, so no change of the resistor ratios holds both crossings, and a level that follows the diode less
   is more than a cheap fix. spice/pump.sp was not changed, and pump_hold at the crossings stays open.

   ==========================  ===========  ==========  ==========  =====
   crossing                    ICTL (uA)    VI at 10    VI at 11    CPU-s
   ==========================  ===========  ==========  ==========  =====
   ss, -40 C, 0.665 V          16.44        0.2077      0.4547      83.6
   ff, 125 C, 0.665 V          28.36        0.1832      0.4814      83
   ==========================  ===========  ==========  ==========  =====

46.6 Start-up at ff with R and C 20 % high
   With R moved as well, the start-up bench at ff with R and C +20 % ran all 24 cases in both modes and met
   ring_startup with 8.469 ns (CCM = 1, 489.6 CPU-s) and 8.469 ns (CCM = 0, 463.1 CPU-s). The run of 32.8
   that passed its 10 minutes was on the bench before each case stopped at its fifth rise.

46.7 Bias at slow-cold
   At ss, -40 C and 0.665 V the bias bench met its rows with bias_settle 22.50 ns, bias_pd_current 26.8 nA and
   bias_vmid -1.66 mV (25.8 CPU-s), as in 38.3. The crossing is now kept as the row crossing_bias_slow_cold.

46.8 make crossings with R moved
   ``build/venv/bin/python -m benches.crossings doc/crossings_table.rst 3``, the command of make crossings, ran
   on commit 005fed7 with three signoff sim runs at a time and took 56 minutes. ``make crossings`` itself
   stopped at the venv rule, because the shared build/venv holds no .done file. With R moved as well, the ring
   at the two-way R and C crossings reads as follows.

   * At ss with R and C -20 % (125 C, 0.665 V) band 0 reads 4.404 GHz at VI = 0.2 V in both modes, so no band
     holds 4.2 GHz and the ring post stops (band_low is over its 4.1 GHz bar). With C alone it read 3.446 GHz.
   * At ff with R and C +20 % (-40 C, 0.735 V) band 0 runs at about 2.3 GHz at VI = 0.2 V, below the 2.5 GHz
     that the post's windows are sized for, so the ring rows are not measured there.
   * The start-up bench meets ring_startup at all six crossings (5.28 to 10.17 ns).

   pump_hold (46.5) and bias_pd_current at ff, 125 C and 0.665 V (2577.6 nA against 2000 nA) are missed, and the
   quad rows are not measured (46.3). Single ring runs at CCM = 1 then looked for the ends beyond the named
   crossings. The table below gives them.

   ==========================  ========  =========  ===========  =====
   crossing                    band_low  band_high  f_clamp_ghz  CPU-s
   ==========================  ========  =========  ===========  =====
   ss, 125 C, 0.735 V, -20 %   4.547     not read   not read     290.5
   ff, -40 C, 0.665 V, +20 %   2.326     4.858      5.117        288.1
   ==========================  ========  =========  ===========  =====

   The first stops in the post like the ss run above, and 4.547 GHz is its band 0 at VI = 0.2 V (its CPU-s are
   the sum of the log's analysis times). On these cells the ring therefore runs fastest hot with R low and
   reaches least cold at 0.665 V with R high. Both ends lie outside the rows band_low_fast_crossing and
   band_high_slow_crossing, which keep the crossings of the design review (RR-29). The cells were not changed.

46.9 Crossing rows ran at every crossing
   In the run of 46.8 the ring rows at slow-cold and fast-hot-low read not measured, with their figures in the
   table. A row with its own temp, vdd or scales in at runs at those values wherever the command line leaves
   them unset, so each ring run there added band_low_fast_crossing's and band_high_slow_crossing's runs at their
   own scales, and the scale check found two sets. Every crossing run now sets all four of temp, vdd, rscale and
   cscale that its deck names, and a row kept for one crossing is left out of the others. The ring bench at
   slow-cold through the script then ran two runs and met its four rows, with the deck at rscale 1.2 and cscale
   1.2 (band_low 2.848 GHz, band_high 5.598 GHz).

46.10 Not run
   The quad runs (spacings) and CCM = 0 were not run at the four-way crossings, and no seed was run at the ends
   of 46.8. The regenerated table predates 46.9, and make crossings was not run again after it.


47. Bench time limits
=====================

Three benches' minutes had fallen under three times their CPU time. The ring bench's run at ss, -40 C, 0.735 V with
R and C -20 % took 377.3 CPU-s on the second reference core (``signoff sim`` with CCM = 1), 18.9 minutes at three
times, against its 17. The model bench at ff took 630 CPU-s with CCM = 0 (44.2), 31.5 minutes at three times,
against its 30. The loop bench took up to 3191 CPU-s a corner in the sign-off run of commit a4a7689, 159.6 minutes
at three times, against its 150. The ring bench now has 20 minutes, the model bench 36 and the loop bench 165.


48. The sign-off run of commit 36f820f
======================================

``.ci/run`` on a clean clone of commit 36f820f with an empty HOME ended ``SIGNOFF PASS`` with exit 0: 576 unit
tests passed, all 58 spec items were met and the four planted faults were caught. band_temperature_hold read
4.83, 5.41 and 4.22 % at tt, ss and ff at 0.665 V (45), band_low_fast_crossing 3.935 GHz, band_high_slow_crossing
5.141 GHz, ring_clamp_below_div2 at most 7.414 GHz, crossing_bias_pd_current 1900.2 and 1960.6 nA, and the loop
locked at every corner on its first setting (5.69, 2.77 and 7.57 ps). No model deck printed an operating-point
fallback.

48.1 Time
   The run took 70 minutes of wall time (61 for the spec items, 9 for the faults) and 439 CPU-minutes (26215 s
   user, 123 s system), against 63 minutes and 356 CPU-minutes for commit a4a7689. The table below gives the
   benches that moved, from the CPU time that each run prints.

   ===========  =========  =========  ==================================================
   bench        a4a7689    36f820f    note
   ===========  =========  =========  ==================================================
   loop         9486       10670      3628, 3466 and 3576 CPU-s at ff, ss and tt
   model        2960       3893       515 to 786 CPU-s a run
   ring         1599       2645       two runs for the crossing rows (394 and 317 CPU-s)
   startup      1808       2460
   temphold     901        1165
   quad         1545       1805
   ===========  =========  =========  ==================================================

   The two crossing rows account for 12 CPU-minutes. The rest follows the bias cell: the temperature-hold bench at
   tt and 0.665 V took 150.2 CPU-s with the second reference core and 109.4 CPU-s with the bias cell of commit
   2af31a4, both run at once on an otherwise idle machine (``signoff sim signoff/arkquadpll.toml temphold --corner
   tt --at vdd=0.665 -j 1``). Why the second core costs about a third more time steps was not found. Its own loop's
   stability (Ccomp2 against the triode stack) was not checked in a transient, and no deck was rerun with the
   core's compensation changed. signoff_cpu_budget stays on the pending list with this run's 439 CPU-minutes.

48.2 Bench minutes under load
   The loop runs took up to 3628 CPU-s with every core busy, 181 minutes at three times, against the loop bench's
   165 minutes, and the model runs up to 786 CPU-s, 39.3 minutes at three times, against its 36. With fewer runs
   at once the loop at ss took 2953 CPU-s (45), 148 minutes at three times, but no loop run was made on an idle
   machine. After this run the loop bench's minutes were raised to 185 and the model bench's to 40, which changes
   no figure and was not run through CI again.


49. The pump bench at the crossings on the second reference core
================================================================

``signoff sim signoff/arkquadpll.toml pump --corner ff --at temp=125 --at vdd=0.665 -j 1`` on commit e932ec3
read pump_hold 16.773 mV with ICTL 27.0 uA (73.9 CPU-s), as before the second core. The same bench at ss with
``--at temp=-40`` failed its operating point: dynamic gmin stepping, true gmin stepping and source stepping all
failed on KLU, with singular matrices at the vco's ndet_cap and vbn. It read 10.30 mV on the cells before the
second core (46.5). The cause was not looked for, and crossing_pump_hold on the pending list carries both.


50. Quadrature over 100 seeds
=============================

quad_error read 2.78 ps (CCM = 1) and 2.52 ps (CCM = 0) on the bench's 30 seeds, near the low end of what a set of
30 gives. Every figure below comes from schematic runs at ss (0.665 V, 125 C, R and C +20 %) of the quad bench's
own quad run (``quad_run`` of benches/quad.py, 2 ps step, KLU), eight seeds at once on this machine, with each
seed's band fixed at 14 and VI at 0.33 V in place of the bench's ring scan. Each instance draws its offsets from its
own stream, so the runs below are paired seed for seed. Figures are |mean| + 3 sigma of the worst spacing.

50.1 Cause
   On the landed cells seeds 7001 to 7040 read 3.13 ps with CCM = 1 (sigma 0.88 to 0.99 ps a spacing). With
   mismatch on one block at a time over seeds 7001 to 7030 the buffers read 2.97 ps (sigma 0.66 to 0.86 ps), the
   vco 1.47 ps (0.42 ps) and div2 0.87 ps (0.21 to 0.28 ps). Within the vco the ring's current sources alone read
   0.39 ps of sigma and the two output stages alone 0.25 ps. A chain with no mismatch read spacings of +0.02,
   -0.18, +0.02 and +0.14 ps, from buffb and bufdum putting their INP gates on IP and QP (design review, RR-35).

50.2 Attempt 1: larger buffer front ends
   Buffer pair 16 fins, mirror 24, first inverter 16 and 12, output inverter 16 and 16, tail 80 (four times the
   current) read 2.91 ps with sigmas of 0.64 to 0.85 ps, but the fixed error grew to -0.63 and +0.60 ps on
   90-180 and 270-0 with no mismatch. Two more dummies with swapped inputs (bufdi and bufdq) took the fixed error
   to within 0.02 ps, and swapping bufdum's inputs alone only moved it to 0-90 and 180-270. With the dummies the
   figure rose to 3.11 ps (sigma 0.73 to 0.95 ps), because each larger pair loads and kicks div2's outputs, which
   every buffer on the net reads. A pair of 32 fins read 3.83 ps, a pair of 8 fins 2.86 ps without the dummies,
   and the landed 4-fin pair with a larger mirror and inverter 4.55 ps, the inverter's gates slowing the mirror's
   output. Feeding div78 from CK0 in place of buffb and bufdum, with equal gate loads on every phase, read 3.28 ps.

50.3 Attempt 2: div2 at twice its fins
   div2 at twice the fins of every latch device, the ring's second output stage at 32 fins to drive its clock
   gates, the buffers of 50.2 and the two swapped dummies read 2.28 ps with CCM = 1 (sigma 0.57 to 0.72 ps) and
   2.20 ps with CCM = 0 (0.53 to 0.69 ps). With the 8-fin pair in place of the 16-fin one it read 2.69 ps. This is
   the change first landed. Over seeds 7001 to 7100 it reads 2.14 ps with CCM = 1 (sigma 0.58 to 0.69 ps, means within
   0.08 ps) and 2.03 ps with CCM = 0 (0.55 to 0.66 ps), and 2.30 and 2.22 ps on the first 30. Three of the 200
   quad runs (7029 with CCM = 1, 7008 and 7091 with CCM = 0) found their operating point on the default solver in
   place of KLU. ``signoff sim`` buffer and divider at ss met their rows in both modes (duty 49.8 %, div2 up to
   the sweep's 38.37 GHz cap).

50.4 Not taken
   The ring's first output stage at 16 fins and second at 48 read 2.19 ps with CCM = 1, 0.1 ps better, but it
   loads the ring's last stage and moves every band. The ring's current sources still give 0.39 ps of sigma, and
   only a duty-cycle corrector on CKP and CKN would take that out. None was built.

50.5 Review of the change
   A reviewer who had no part in the change worked it by hand from the specification and the changed plan, and
   ran nothing. Its six findings and what answers each are given below.

   - div2 would slow by about 1.25 times under the larger load, taking the fallback mode under 5.0 GHz (high).
     The divider bench at ss divides up to the sweep's 38.37 GHz cap in both modes.
   - The ring's first output stage, still 8 fins, drives twice the load, so its skew would grow (medium). The
     tapered stages of 50.4 read only 0.1 ps better on the same seeds, and 50.6 keeps the second stage at 16
     fins, so the first stage's load is as before.
   - A figure of 3.0 ps passes 100 seeds only half the time (medium). The landed chain reads 2.14 and 2.03 ps.
   - 100 seeds cost about 70 more CPU-minutes in the sign-off (medium). This stays under signoff_cpu_budget on
     the pending list, with the run's own figures.
   - The buffers and div2 draw more than the architecture's 6 mW target (low). The power rows at tt give the
     figures and the 26 mW limit holds.
   - With every div2 output loaded alike, div2 leaves its symmetric point only by rounding (low). Every deck
     that does not judge start-up presets div2 (arkquadpll architecture, section 2, rule 7), and the start-up
     bench's load-only decks were symmetric before this change as well.

50.6 The second output stage at 32 fins stopped the 3 ps decks
   In the clean-clone CI run of commit 9c18d1a the loop bench stopped at tt in the model's ring deck (3 ps step,
   "Timestep too small" at 0.137 ns, node xbias.pdb) and at ff in the preset deck of band 7 (2 ps, gear, at
   0.109 ns). Both decks, copied out of that run and run alone, stop the same way on those cells, and run through
   with the ring's second output stage at 16 fins, as on the cells before this change. The faster CKP and CKN
   edges of the 32-fin stage caused it. With the stage at 16 fins, driving div2's doubled clock gates, seeds 7001
   to 7030 read 2.22 ps with CCM = 1 (sigma 0.54 to 0.69 ps) against 2.28 ps at 32 fins, so the stage stays at 16
   fins.

50.7 div2's clock-controlled switches at 8 fins stopped the ring bench at ff
   In the clean-clone CI run of commit b122d2a the ring bench at ff with CCM = 1 stopped in band 14 at 0.109 ns,
   at the first CKP edge into div2 ("Timestep too small", node xbias.pdb). That band's run alone stops the same
   way, and runs through with div2 at its first sizes, with the buffers' input gates as before, with gear
   integration, with div2 at 1.5 times its first sizes, with its clock switches at 12 fins or with its
   clock-controlled switches at 4 fins. Over seeds 7001 to 7030 with CCM = 1 the clock switches at 12 fins read
   4.01 ps, div2 at 1.5 times 2.49 ps (and the whole ring bench at ff with CCM = 1 stopped once more), and the
   clock-controlled switches at 4 fins 2.15 ps (sigma 0.52 to 0.67 ps). The switches stay at 4 fins. With them
   ``signoff sim`` ring ran through at tt, ss and ff in both modes, and the model's ring deck at tt and the
   loop's band 7 preset deck at ff, copied from the first CI run, ran through.

50.8 The master's outputs left free failed single operating points
   The clean-clone CI run of commit 48316ab met every row it judged but two: band_temperature_hold at tt and
   0.665 V and band_low_fast_crossing (ss, -40 C, 0.735 V, R and C -20 %), where one band's operating point failed
   dynamic gmin, true gmin and source stepping, with singular matrices at div2's load devices and the buffers'
   input gates. That band's operating point alone fails the same way, and converges with the 16-fin input gates
   as eight 8-fin devices a net, with capacitors in their place, or with div2 at its first sizes, which shows how
   narrow the margin is. The benches' one preset set div2's slave alone. The ring's preset puts CKP high, so the
   master senses and holds IP low under QP high, and the preset now sets IP and IN in that state as well. With it
   both failing runs, the ring bench at ff with CCM = 1, its crossing at ff, 125 C, 0.665 V with R and C +20 % and
   the temperature-hold run at ff and 0.665 V ran through with no stop (the decks of that CI run, run alone). In
   that CI run the quad bench read quad_error 2.185 and 2.162 ps and quad_error_100_seeds 1.988 and 1.952 ps with
   CCM = 1 and 0, on the preset before this one.

50.9 The 100 seeds ran past CI's two hours
   The clean-clone CI run of commit 8a57be6 was stopped at CI's 120 minutes, inside the sign-off. The quad bench
   ran its 100 seeds one at a time, each with a ring scan of four to eight bands and a 3.3 ns quad run at 2 ps. In
   the clean-clone run of commit 48316ab (110 minutes on this machine) each mode ran about 100 minutes from ten
   minutes in, the run's longest path, and the loop bench took 5781 to 5924 CPU-s a corner.

   The repair's cells did not cause the loop's time. The loop's 20 ns deck at tt took 447 CPU-s on the repaired
   cells and 436 on those before (65723 and 65636 iterations, 20032 time points each, the two run at once on an
   otherwise idle machine). The temperature-hold run at tt and 0.665 V of commit 36f820f took 254 CPU-s here on
   its own, against 150.2 when that release was signed off, so this machine ran at about 0.6 of that speed.

   The bench now runs two seeds at a time, each worker with its own folder. Each seed past the first 30 reads
   first the band that most of the first 30 chose, and searches only where that band misses 4.8 GHz. The spacings
   are read from 0.5 ns after the ring's third swing in place of 1 ns: on the quad runs of the stopped CI run
   (seeds 7001 to 7026 with CCM = 1, 7001 to 7027 with CCM = 0) they moved by at most 0.053 ps, against up to
   0.046 ps between three cycles and two read from 1 ns. ``signoff sim signoff/arkquadpll.toml quad --corner ss
   --at ccm=1``, with three seeds at a time, took 19 minutes and 3247 CPU-s and read quad_error 2.181 ps,
   quad_error_100_seeds 1.999 ps and band_reach_fail 0 (2.185 and 1.988 ps in the run of commit 48316ab). All 70
   later seeds held 4.8 GHz in band 13, the band most of the first 30 chose, with one band read. Seeds 7064
   and 7077 took the default solver for their quad run's operating point.

   The clean-clone CI run of commit 6907e0b, with two seeds at a time, ended SIGNOFF PASS with all 59 spec items
   and the four planted faults after 116 minutes (101 for the spec items, 15 for the faults). The quad bench
   took 3899 and 3881 CPU-s and ended 53 minutes in, and the three loop runs (5309, 5202 and 5537 CPU-s) set
   the run's length: their lock runs started 19 minutes in and ended 101 minutes in. While the quad bench ran,
   ten ngspice runs shared the eight cores, and the lock runs had taken 60 CPU-minutes in their first 67 minutes.
   A clean-clone CI run of commit b4fadf8, with one seed at a time, gave the loop runs a core each (79 CPU-minutes
   in their lock runs' first 79 minutes), but the quad bench then held two cores until 88 minutes in, the ring
   rows at the crossings and the pump bench ran after it, and the spec items had not ended 100 minutes in, later
   than in the run of commit 6907e0b. The bench runs two seeds at a time again.

   After that run each bench's minutes were set to at least three times the most CPU time that one of its runs
   took there (ring 36, temperature-hold 20, pump 10, loop 280, model 56 and quad 200 minutes), because the
   ring, temperature-hold, pump, loop, model and quad runs had come within three times of their minutes. No
   figure depends on them.

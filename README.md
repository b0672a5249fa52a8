<!-- ------------------------------------------------------------------------------------------------------- -->
<!-- README.md  arkquadpll quadrature receive-clock PLL                                                      -->
<!-- ------------------------------------------------------------------------------------------------------- -->

# arkquadpll

arkquadpll is a quadrature receive-clock PLL for a four-lane quarter-rate serial receiver at 8.4 and 9.6 Gb/s,
built on ASAP7 low-threshold FinFETs as a pre-layout design. A 300 MHz reference is multiplied to 4.2 or 4.8 GHz
by a pseudo-differential current-starved ring, and a source-coupled-logic divide-by-2 gives four phases (0, 90,
180 and 270 degrees) at 2.1 or 2.4 GHz. Each phase drives one StrongARM sampler in each lane. The divide-by-2 has
an inverted-clock-controlled transistor on each latch output, which shortens the output time constant while the
latch senses. One control bit (CCM) turns them off and leaves a conventional SCL divider as the fallback. A
SystemVerilog control block on the reference clock starts the loop, searches the band, detects lock and switches
the ratio.

## 1. Block diagram

```
REF ─► pfd ─UP/DN─► pump (P and I, copies of ICTL, GEAR) ─► VP, VI
        ▲                                                  │  filter: R_P‖C_P to VMID, C_I, C_M on VMID
        │                                                  ▼
        │           vco: 4-stage pseudo-differential current-starved ring, 4-bit band current,
        │                own start-up, ICTL = 1/64 of its control current
        │                                                  │  CKP, CKN at 4.2 or 4.8 GHz
        │                                                  ▼
        │           div2: SCL latch pair, clock-controlled output transistors when CCM = 1
        │               IP IN QP QN ─► buf0 buf90 buf180 buf270 ─► 4 samplers each
        │                          ─► buffb (on I), bufdum, bufdi, bufdq (equal loads)
        └── FB ◄── div78 (TSPC divide by 7 or 8) ◄── buffb
bias with start-up, filtered IBV ─► unit currents and VMID
ctrl (rtl/, on REF) ─► band, MOD, CCM, HOLD, GEAR, PD, SETTLE
```

Every analog block is one hand-written subcircuit in spice/, and spice/arkquadpll.sp connects them with their
wire loads. The control logic is in rtl/ (its datasheet is rtl/README.md), and the sampled loop model in model/.
The design is described in doc/datasheet.rst.

## 2. Results

The table below gives the figures of the sign-off run of commit 6907e0b (`make test` in a clean clone with an
empty HOME). That run carries the ring and bias at their budget with the ring's output stages at 8 and 16 fins,
the buffers' larger front ends, div2 at twice its first fins and the two dummy buffers of the quadrature repair,
decks that start the ring and div2 off their symmetric points, and the bias's second reference core for IBV
(design failure notes, sections 26, 31, 34 to 37, 45 and 50). Every figure comes from a schematic simulation in
ngspice on the kit's lvt models, with 0.15 fF on every local net, or from the sampled loop model fed by block
simulations at the same corner, as the run column says. Corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and
C +20 %) and ff (0.735 V, -40 C, R and C -20 %). Where a row is held in both divider modes, the worse of the two
is given.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_tt and lock, largest edge error over the last 20 of 50 cycles | 10 ps | 5.72 ps | 2.17 ps | 7.50 ps | loop bench, transistors, CCM = 1, ratio 8 |
| lock_count, cycles without exactly one feedback edge in the first ten | 0 | 0 | 0 | 0 | loop bench, transistors |
| lock_sign, share of the 50 ps start removed after ten cycles | 50 % min | 92.3 % | 99.6 % | 81.0 % | loop bench, transistors |
| step_agree, model against transistors on the 50 ps start | 20 % | 7.00 % | 2.65 % | 9.40 % | loop bench, model and transistors |
| power_loop, IP supply in lock, samplers apart | 26 mW | 4.31 mW | | | loop bench, transistors |
| band_low, lowest band at VI = 0.2 V | 4.1 GHz max | 3.32 GHz | 3.32 GHz | 3.34 GHz | ring bench |
| band_high, highest band at VI = vdd - 0.2 V | 4.9 GHz min | 6.35 GHz | 5.46 GHz | 7.05 GHz | ring bench |
| band_overlap, least overlap of neighbours | 2 % min | 27.5 % | 18.8 % | 34.4 % | ring bench |
| band_low_fast_crossing, band_low at ss, -40 C, 0.735 V, R and C -20 % | 4.1 GHz max | | 3.94 GHz | | ring bench, CCM = 1 |
| band_high_slow_crossing, band_high at ff, 125 C, 0.665 V, R and C +20 % | 4.9 GHz min | | | 5.14 GHz | ring bench, CCM = 1 |
| ring_clamp_below_div2, band 15 with VI and VP at their clamps | 28 GHz max | 6.78 GHz | 5.91 GHz | 7.41 GHz | ring bench, under div2's measured range |
| band_temperature_hold, least margin of the target inside a band held from -40 to 125 C or back, 0.665 V | 0 % min | 4.83 % | 5.41 % | 4.22 % | temphold bench, CCM = 1 (10.29 % or more at 0.735 V) |
| crossing_slow_cold, band 15 at VI = vdd - 0.2 V, -40 C, 0.665 V | 4.9 GHz min | | 5.65 GHz | | temphold bench, CCM = 1 |
| div_fmax_cc, CCM = 1 | 5.9 GHz min | | 38.4 GHz | | divider bench, driven by a copy of the ring's output stage |
| div_fmax_fallback, CCM = 0 | 5.0 GHz min | | 38.4 GHz | | divider bench, the top of its sweep in both modes |
| quad_error, worst spacing's abs(mean) + 3 sigma over the first 30 seeds | 3 ps | | 2.18 ps | | quad bench, transistors with mismatch, both modes |
| quad_error_100_seeds, the same over all 100 seeds | 3 ps | | 2.00 ps | | quad bench, as above; two seeds' quad runs found their operating point on the default solver |
| band_reach_fail, seeds with no band at 4.2 or 4.8 GHz | 0 | | 0 | | quad bench, as above |
| bw_min, least bandwidth over every band and both ratios | 14 MHz min | 20.50 MHz | 20.82 MHz | 21.28 MHz | model bench |
| bw_max, greatest bandwidth | 28 MHz max | 23.39 MHz | 24.72 MHz | 22.91 MHz | model bench |
| peaking | 1.5 dB max | 0.52 dB | 0.27 dB | 0.91 dB | model bench |
| relock, worst of 7 to 8 and 8 to 7 to within 10 ps | 400 ns | 143.3 ns | 263.3 ns | 90.0 ns | model bench |
| power, every block on its bench at 2.4 GHz, samplers included | 26 mW | 4.34 mW | | | model bench, block runs |
| cold_start (stretch) | 2.5 us | 1.77 us | 2.28 us | 2.27 us | model bench |
| jitter, random jitter 1 to 150 MHz at the outputs (stretch 3.5 ps) | 4 ps | | 2.60 ps | | model bench, an estimate from simulated sensitivities and device noise |
| spur, reference spur at the outputs | -35 dBc | | -73.3 dBc | | model bench, from the pumps' locked currents |
| logic_bench, logic_cases, logic_unreachable, logic_reset | 0, 6 min, 1 min, 0 | 0 failures of 17 cases, flagged, 0 unknown bits | | | cocotb on Icarus around the model |
| flow_setup_slow and flow_setup_fast, worst setup slack after routing, 5 % derate | 0 min | 1.031 ns (slow), 0.997 ns (fast) | | | flow bench, OpenROAD on the logic |
| flow_hold_slow and flow_hold_fast, worst hold slack | 0 min | 0.063 ns (slow), 0.019 ns (fast) | | | flow bench |
| flow_route, detailed-routing violations | 0 | 0 | | | flow bench |
| flow_derate, early and late | 5 % min | 5 % | | | flow bench, from the final SDC |

The project's own rows, held at every corner (and both modes where the block sees CCM), are met as well. The ring
starts within 10.45 ns of a supply ramp or PD falling (limit 20 ns). The least Kvco_I is 3.30 GHz/V at ss (limit
2.7). The pump bench takes the ring's own ICTL at each corner (17.9, 23.1 and 30.5 uA at ss, tt and ff), and its
mismatch is at most 1.8 % (6.3 % with GEAR at ss, limit 10 %), the GEAR ratios follow G squared within 8.3 %, and
the VI hold levels lie within 9.0 mV of the range ends (limit 10 mV). The bias settles within 33.5 ns (23.6 ns at
ss and -40 C) and draws 1.15 uA in power-down at ss, and 1.90 and 1.96 uA at ff and 125 C at the two supply ends
(limit 2 uA). The band current is within 0.14 % of its final value at the first count (limit 0.5 %). The PFD's
reset pulse is 42.1 to 76.0 ps with a gain of 1.00 to 1.03 on both sides, div78 divides by 8 and by 7 at 3 GHz
and at 4.6 GHz, above half the ring's highest clamp, and switches modulus with no lost edge, and the buffers'
duty cycle is 49.8 to 50.2 %. The datasheet gives each figure.

The following are not met, and stand on the pending list (signoff/pending) with their reasons:

- The ring's ends over the whole envelope (outside CI). With the resistors' spread crossed with the process, the
  ring runs fastest at ss, 125 C and 0.735 V with R and C -20 %, where band 0 reads 4.279 GHz at VI = 0.2 V and no
  band reaches 4.2 GHz. At the two crossings that the rows band_low_fast_crossing and band_high_slow_crossing keep,
  29 and 27 of the quad bench's 30 seeds hold both targets on the cells before the second reference core (design
  failure notes, 45, 46.4 and 46.8).
- pump_hold at the crossings (outside CI): 16.77 mV at ff, 125 C and 0.665 V (limit 10 mV), because each hold
  level follows a diode's gate voltage, and at ss, -40 C and 0.665 V the pump bench's operating point fails on the
  second reference core, where it read 10.30 mV before (design failure notes, 46.5 and 49).
- The bias cell's second reference core: its power (0.387 mW at tt against the architecture's 0.3 mW), its kit
  resistor's voltage (partly under rule 10's 150 mV), the matching of IBV's rail copy and IBV's rise with the
  supply (design review, BR-3, BR-4, BR-6 and BR-8), and the wire loads of the bias cell's stack midpoints.
- The CPU budget. This run took 116 minutes of wall time on this 8-core machine (101 for the spec items and 15
  for the planted faults), against CI's limit of 120, and its benches printed about 745 CPU-minutes, against the
  architecture's 200. The three loop runs took 5309, 5202 and 5537 CPU-s with their lock runs at 1 ps, and their
  lock runs, 19 to 101 minutes in, set the run's length. The quad bench's 100 seeds took 3899 and 3881 CPU-s a
  mode. Three attempts, with the analysis in the design failure notes (sections 43, 48 and 50.9), show the 200
  out of reach on this design. The temperature-hold run of commit 36f820f took 254 CPU-s on this machine on its
  own against 150 when that release was signed off, so the machine ran at about 0.6 of that speed.
- The `make wireload2x` and `make datasheet` targets, which are not built yet.

quad_error and quad_error_100_seeds are met in both modes: 2.18 ps with CCM = 1 and 2.17 ps with CCM = 0 over
the first 30 seeds, and 2.00 and 1.95 ps over all 100 (seeds 7001 to 7100), within the architecture's 2.2 ps
target. Each buffer's front end has a 16-fin input pair, a 24-fin mirror and an 80-fin tail, div2 carries twice
its first fins but for its 4-fin clock-controlled switches, and two dummy buffers with swapped inputs give IP, IN,
QP and QN equal gate loads (design failure notes, 50). The larger buffers and div2 raise the loop's supply in lock
at tt to 4.31 mW, from 3.17 mW.

The ring and bias at their budget bring the random jitter estimate at ss to 2.60 ps (2.51 ps with IBV from the
first reference core). The ring runs at about eight
times its first stage current, with its current sources stacked, and its transconductors and the ICTL copy ratio
scale with that current. The bias sets its reference by a gate-source voltage across a resistor, and a second
core of the same form sets IBV alone through a resistor and a triode stack in series, so that the band current
falls with temperature against the ring's rise and follows R at about half its spread (design failure notes, 45).
IBV is filtered once, with a bypass closed by the logic's SETTLE output while the bias starts. GEAR is held for 192 cycles after a
ratio switch (design failure notes, 29.1). The locked loop at tt moved its output clocks by 124.8 ps for a 35 mV
supply step on the previous output stages (`make supply-step`, outside CI, not rerun on these stages).

Every deck that doesn't judge start-up starts the ring in a state of its running cycle, div2 in one of its two
states and the ring's latch detector low, because from the DC operating point the ring sits at its metastable point
and div2 exactly symmetric, and the regeneration from there stopped the solver (design review, RR-23). The
start-up bench starts from no preset. Every device in spice/ is drawn at l=21n. The ring and temperature-hold
benches run at a 2 ps maximum step at every supply, within 0.033 % of a 1 ps run. The loop bench finds its
preset on KLU with gear integration at 2 ps, within 0.067 % of the default solver with the trapezoidal rule at
1 ps, and runs its probes and lock run on KLU with the trapezoidal rule at 1 ps, because on the fixed 2 ps step the
lock run stopped at reference edges. Where a loop deck still stops, the bench runs its probes and lock run again
from the same preset with gear at 2 ps and prints loop_method (design failure notes, 36 and 41). The model bench's
ring and power runs and the start-up bench take 3 ps, and 2 ps above 0.72 V, and the quad bench takes 2 ps.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the whole transistor loop at the typical
corner, and the second runs the unit tests and the full sign-off.

```
make loop CORNER=tt
make test
```

Other targets are listed below.

| target | what it does |
|---|---|
| `make benches CORNER=ss` | every block bench at one corner |
| `make model CORNER=tt RATIO=7 MODE=fallback` | the model bench at one corner and divider mode (cc or fallback), with one ratio's figures |
| `make cocotb` | the logic's cocotb bench on Icarus, its loops closed around the model |
| `make rtl-lint` | Verilator lint and a Yosys synthesis of the logic |
| `make flow` | the logic through the kit's OpenROAD flow at the slow and fast corners, with its routed picture in doc/flow_layout.png |
| `make plant-cases` | model bench runs at tt, ss and ff, copied into tests/cases/plant_*.json for the cocotb bench |
| `make lock-plot` | the lock transient and the model against the transistors from the last `make loop` at tt |
| `make noise-plot` | the phase noise by source (a model estimate) from the last `make model CORNER=ss MODE=cc` |
| `make crossings` | the block benches at the corner crossings, outside CI, into doc/crossings_table.rst |
| `make quad-split MODE=cc` | the quad bench with mismatch on one block at a time, outside CI, into doc/quad_split.rst |
| `make supply-step` | the locked transistor loop at tt through a 35 mV supply step against the model, outside CI, into doc/supply_step.rst |

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, the ASAP7 kit under
`$PDK_ROOT`, Python 3 with venv, Icarus Verilog and Verilator (.ci/run installs them from Debian when missing),
Yosys with read_slang, OpenROAD-flow-scripts for asap7 under `$FLOW_HOME` with OpenROAD, the klayout Python module
in `$PYTHON_EXE` for the routed picture, and `signoff`, the sign-off command. `make test` ends with `signoff run
signoff/arkquadpll.toml` and prints signoff/pending, the list of rows and parts not yet met. Only `SIGNOFF PASS` on
the last line of its output means signed off. The sign-off run of commit 6907e0b ends `SIGNOFF PASS`, because
every row that signoff judges is met. The pending list still holds the project's own open items, which signoff
does not judge: the wire-load table and the `make datasheet` target, which are not built yet, the CPU budget, and
the figures outside CI listed in section 2. numpy, scipy, matplotlib, pytest and cocotb are installed
from PyPI into build/venv.

## 4. Files

The table below lists where each part lives.

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level arkquadpll.sp |
| benches/ | block testbenches, the ring and start-up benches, the quad bench, the model bench, the loop bench and their measurements |
| model/ | the sampled loop model and the plant that the logic bench closes its loops around |
| rtl/ | the control logic and its datasheet |
| tb/ | the logic's cocotb bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, parameter sets (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, design failure notes and plots |

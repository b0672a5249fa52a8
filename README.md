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
        │                own start-up, ICTL = 1/8 of its control current
        │                                                  │  CKP, CKN at 4.2 or 4.8 GHz
        │                                                  ▼
        │           div2: SCL latch pair, clock-controlled output transistors when CCM = 1
        │               IP IN QP QN ─► buf0 buf90 buf180 buf270 ─► 4 samplers each
        │                          ─► buffb (on I), bufdum (on Q, equal load)
        └── FB ◄── div78 (TSPC divide by 7 or 8) ◄── buffb
bias with start-up ─► unit currents and VMID     ctrl (rtl/, on REF) ─► band, MOD, CCM, HOLD, GEAR, PD
```

Every analog block is one hand-written subcircuit in spice/, and spice/arkquadpll.sp connects them with their
wire loads. The control logic is in rtl/ (its datasheet is rtl/README.md), and the sampled loop model in model/.
The design is described in doc/datasheet.rst.

## 2. Results

The table below gives the figures of the sign-off run of this release (`make test` in a clean clone with an empty
HOME, commit a009450). Every figure comes from a schematic simulation in ngspice on the kit's lvt models, with
0.15 fF on every local net, or from the sampled loop model fed by block simulations at the same corner, as the
run column says. Corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20 %) and ff (0.735 V, -40 C, R and
C -20 %). Where a row is held in both divider modes, the worse of the two is given.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_tt and lock, largest edge error over the last 20 of 50 cycles | 10 ps | 6.39 ps | 2.79 ps | 7.14 ps | loop bench, transistors, CCM = 1, ratio 8 |
| lock_count, cycles without exactly one feedback edge in the first ten | 0 | 0 | 0 | 0 | loop bench, transistors |
| lock_sign, share of the 50 ps start removed after ten cycles | 50 % min | 90.9 % | 97.5 % | 84.2 % | loop bench, transistors |
| step_agree, model against transistors on the 50 ps start | 20 % | 7.52 % | 2.39 % | 9.17 % | loop bench, model and transistors |
| power_loop, IP supply in lock, samplers apart | 26 mW | 1.03 mW | | | loop bench, transistors |
| band_low, lowest band at VI = 0.2 V | 4.1 GHz max | 2.84 GHz | 2.97 GHz | 2.63 GHz | ring bench |
| band_high, highest band at VI = vdd - 0.2 V | 4.9 GHz min | 6.02 GHz | 5.36 GHz | 6.34 GHz | ring bench |
| band_overlap, least overlap of neighbours | 2 % min | 26.7 % | 15.9 % | 37.5 % | ring bench |
| div_fmax_cc, CCM = 1 | 5.9 GHz min | | 27.1 GHz | | divider bench, driven by the ring's output stage |
| div_fmax_fallback, CCM = 0 | 5.0 GHz min | | 21.7 GHz | | divider bench |
| quad_error, worst spacing's abs(mean) + 3 sigma over 30 seeds | 3 ps | | no figure (not met) | | quad bench, transistors with mismatch, stops at seed 7018 |
| band_reach_fail, seeds with no band at 4.2 or 4.8 GHz | 0 | | no figure (not met) | | quad bench, as above |
| bw_min, least bandwidth over every band and both ratios | 14 MHz min | 19.88 MHz | 15.74 MHz | 22.23 MHz | model bench |
| bw_max, greatest bandwidth | 28 MHz max | 22.03 MHz | 18.48 MHz | 24.45 MHz | model bench |
| peaking | 1.5 dB max | 0.52 dB | 0.39 dB | 0.83 dB | model bench |
| relock, worst of 7 to 8 and 8 to 7 to within 10 ps | 400 ns | 106.7 ns | 266.7 ns | 76.7 ns | model bench |
| power, every block on its bench at 2.4 GHz, samplers included | 26 mW | 1.05 mW | | | model bench, block runs |
| cold_start (stretch) | 2.5 us | 1.75 us | 2.03 us | 1.57 us | model bench |
| jitter, random jitter 1 to 150 MHz at the outputs | 4 ps | | 13.92 ps (not met) | | model bench, an estimate from simulated sensitivities and device noise |
| spur, reference spur at the outputs | -35 dBc | | -74.0 dBc | | model bench, from the pumps' locked currents |
| logic_bench, logic_cases, logic_unreachable, logic_reset | 0, 6 min, 1 min, 0 | 0 failures of 17 cases, flagged, 0 unknown bits | | | cocotb on Icarus around the model |
| flow_setup_slow and flow_setup_fast, worst setup slack after routing, 5 % derate | 0 min | 1.036 ns (slow), 1.005 ns (fast) | | | flow bench, OpenROAD on the logic |
| flow_hold_slow and flow_hold_fast, worst hold slack | 0 min | 0.064 ns (slow), 0.019 ns (fast) | | | flow bench |
| flow_route, detailed-routing violations | 0 | 0 | | | flow bench |
| flow_derate, early and late | 5 % min | 5 % | | | flow bench, from the final SDC |

The project's own rows, held at every corner (and both modes where the block sees CCM), are met as well: the
ring starts within 2.05 ns of a supply ramp or PD falling (limit 20 ns), the least Kvco_I is 2.82 GHz/V at ss
(limit 2.7), pump mismatch is at most 2.4 % (9.4 % with GEAR, ss; limit 10 %), the GEAR ratios follow G squared
within 9.2 % and the VI hold levels lie within 4.3 mV of the range ends, the bias settles within 39.1 ns and
draws 184 nA in power-down at ss, the PFD's reset pulse is 42.2 to 76.4 ps with a gain of 1.00 to 1.03 on both
sides, div78 divides by 8 and by 7 at 3 GHz and switches modulus with no lost edge, and the buffers' duty cycle is
49.7 to 50.1 %. The datasheet gives each figure.

The quad bench runs the bias, the ring, div2, the six phase buffers and the sixteen samplers at ss over 30 fixed
mismatch seeds in both modes. On this release's cells it stops at seed 7018, whose ring does not leave its
operating point, so quad_error and band_reach_fail have no figure. Over seeds 7001 to 7017 the worst spacing reads
7.76 ps with CCM = 1 and 7.62 ps with CCM = 0, and the split by block puts most of it in the ring. Random jitter at
ss is estimated at 13.92 ps, 85 % of it from the bias cell's current noise on the ring's control current.

A second build of the ring and the bias at their budget (a resistor-set reference with a filtered IBV and a start-up
boost, a ring at about eight times its stage current with its VP path degenerated by one resistor between its
sources, and drawable div2 and buffers) was run through the whole sign-off outside this release. It estimated
2.5 to 2.6 ps of random jitter at ss, found a band at 4.2 and 4.8 GHz for every mismatch seed, gave 3.99 ps
(CCM = 1) and 3.79 ps (CCM = 0) of quadrature error over all 30 seeds, and locked the transistor loop at tt and ss.
It is not in this release because the ring bench at tt lost the ring's start in one band, the loop's preset at ff
did not converge, and relock at ss hangs on which band the search stores (design failure notes, sections 24, 25
and 28). The logic's flow is new in this release and meets its six rows.

The model takes the ring's measured response to VP over the pump's whole range, and GEAR is held for 128 cycles
after a ratio switch, which keeps relock at ss within 400 ns. At ss, -40 C and 0.665 V (`make crossings`) no band
reaches 4.8 GHz. These and every other open row stand on the pending list (signoff/pending) with their reasons, and
the sign-off ends `SIGNOFF OPEN`. The sign-off run (commit 46520e1, whose figures equal those of commit a009450 in
the table) took 25 minutes of wall time and 133 CPU-minutes on this 8-core machine, where a run of commit a009450
that shared the machine with other runs took 31 minutes and 141 CPU-minutes. The last release took 31 minutes and
140 CPU-minutes on a machine of about the speed of the first and 62 minutes and 287 CPU-minutes on one about half
as fast, and it was not run on this machine, so the budget stays on the pending list. The flow bench and its
planted fault add about 11 CPU-minutes, and the loop runs took 13 to 14 CPU-minutes each. The ring, start-up, model and loop decks run at a 3 ps maximum
step, the coarsest that reads the ring within 0.1 % of a 1 ps run at every corner.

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
the last line of its output means signed off. This release ends `SIGNOFF OPEN`, because the rows on the pending
list are not met yet. numpy, scipy, matplotlib, pytest and cocotb are installed from PyPI into build/venv.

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

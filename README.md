<!-- ------------------------------------------------------------------------------------------------------- -->
<!-- README.md  arkquadpll quadrature receive-clock PLL                                                      -->
<!-- ------------------------------------------------------------------------------------------------------- -->

# arkquadpll

arkquadpll is a quadrature receive-clock PLL for a four-lane quarter-rate serial receiver at 8.4 and 9.6 Gb/s,
built on ASAP7 low-threshold FinFETs as a pre-layout design. A 300 MHz reference is multiplied to 4.2 or 4.8 GHz
by a pseudo-differential current-starved ring, and a source-coupled-logic divide-by-2 gives four phases (0, 90,
180 and 270 degrees) at 2.1 or 2.4 GHz. Each phase drives one StrongARM sampler in each lane. The divide-by-2 has
an inverted-clock-controlled transistor on each latch output, which shortens the output time constant while the
latch senses. One control bit (CCM) turns them off and leaves a conventional SCL divider as the fallback.

## 1. Block diagram

```
REF ─► pfd ─UP/DN─► pump (P and I, band-replica currents) ─► VP, VI
        ▲                                                     │  filter: R_P‖C_P to VMID, C_I, C_M on VMID
        │                                                     ▼
        │           vco: 4-stage pseudo-differential current-starved ring, 4-bit band current
        │                                                     │  CKP, CKN at 4.2 or 4.8 GHz
        │                                                     ▼
        │           div2: SCL latch pair, clock-controlled output transistors when CCM = 1
        │               IP IN QP QN ─► buf0 buf90 buf180 buf270 ─► 4 samplers each
        │                          ─► buffb (on I), bufdum (on Q, equal load)
        └── FB ◄── div78 (TSPC divide by 7 or 8) ◄── buffb
bias with start-up ─► unit currents and VMID        control levels ─► band, MOD, CCM, HOLD, GEAR, PD
```

Every block is one hand-written subcircuit in spice/, and spice/arkquadpll.sp connects them with their wire
loads. The control levels are static inputs in this release. The logic that will drive them is not built yet.

## 2. Results

The table below gives the figures of the sign-off run of this release (`make test`). Every figure comes from
a schematic simulation in ngspice on the kit's lvt models, with 0.15 fF on every local net. Corners are tt
(0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20 %) and ff (0.735 V, -40 C, R and C -20 %).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lock_tt, largest edge error over the last 20 cycles | 10 ps | 5.48 ps | | | loop bench, CCM = 1, ratio 8 |
| lock, the same at every corner (not met at ss and ff) | 10 ps | 5.48 ps | 10.51 ps | 20.19 ps | loop bench |
| power_loop, IP supply in lock, samplers apart | 26 mW | 0.98 mW | | | loop bench |
| band_low, lowest band at VI = 0.2 V (both modes) | 4.1 GHz max | 2.99 GHz | 3.09 GHz | 2.79 GHz | ring bench |
| band_high, highest band at VI = vdd - 0.2 V (both modes) | 4.9 GHz min | 6.22 GHz | 5.52 GHz | 6.57 GHz | ring bench |
| band_overlap, least overlap of neighbours (both modes) | 2 % min | 26.0 % | 15.6 % | 36.5 % | ring bench |
| div_fmax_cc, CCM = 1 | 5.9 GHz min | | 8 GHz or more | | divider bench, sweep ends at 8 GHz |
| div_fmax_fallback, CCM = 0 | 5.0 GHz min | | 8 GHz or more | | divider bench, sweep ends at 8 GHz |

The ring's clamped maximum (band 15, VI at the rail, VP 0.2 V above VMID) is 6.68 GHz at tt, 5.92 GHz at ss and
6.97 GHz at ff, below the divider's range at ss in both modes. The loop bench finds its own band code and VI at
each corner from short ring runs, holds the divide-by-7/8 in reset for 1.5 ns, and places the reference 50 ps
after the first feedback edges. Its loop runs take about 38 minutes of CPU at tt. The lock transient at tt is drawn in doc/lock_tt.png by doc/plot_lock.py. Every
other row of the specification is on the pending list (signoff/pending) with its reason.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the whole transistor loop at the typical
corner, and the second runs the unit tests and the full sign-off.

```
make loop CORNER=tt
make test
```

`make benches CORNER=ss` runs the block benches at one corner, and `make lock-plot` draws the lock transient of
the last typical run into doc/lock_tt.png.

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, the ASAP7 kit under
`$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command. `make test` ends with `signoff run
signoff/arkquadpll.toml` and prints signoff/pending, the list of rows and parts not yet met. Only `SIGNOFF PASS` on
the last line of its output means signed off. This release ends `SIGNOFF OPEN`, because the rows on the pending list
are not met yet. numpy, scipy, matplotlib and pytest are installed from PyPI into build/venv.

## 4. Files

The table below lists where each part lives.

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level arkquadpll.sp |
| benches/ | block testbenches, the ring bench, the loop bench and its measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code |
| doc/ | datasheet, design review, design failure notes and plots |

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

RESULTS_TABLE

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

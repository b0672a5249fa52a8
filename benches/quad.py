# ------------------------------------------------------------------------------------------------------------
# quad.py  Quadrature bench: mismatch seeds, band search, phase spacing
# ------------------------------------------------------------------------------------------------------------
"""Quadrature spacing of the clock chain over fixed mismatch seeds, at one corner and divider mode.

Run through signoff (`signoff sim signoff/arkquadpll.toml quad --corner ss --at ccm=1`). Environment:

    QUAD_SPLIT=1      in place of the full run, search each seed's band and VI as the full run does, then run
                      every seed once for each block (buffers, div2, vco, bias, samplers) with mismatch on that
                      block alone, print err3s_BLOCK_ps and sigma3_BLOCK_ps and write quad_split.csv after each
                      block (make quad-split). A seed whose chain stalls is named in the table with the reason,
                      and the block's figures are over the other seeds.
    QUAD_BANDS=FILE   with QUAD_SPLIT=1, take each seed's band and VI from a quad_seeds.csv or quad_bands.csv
    QUAD_SPLIT_BLOCKS=LIST   with QUAD_SPLIT=1, the blocks to run, comma-separated, in place of all five

    python -m benches.quad --table OUT.rst cc=CSV:RUN [fallback=CSV:RUN]   writes the split table
"""
import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.model import OPTION, BenchError, corner_values, deck, pwl
from benches.model import simulate as model_simulate, vi_for as model_vi_for

SEEDS          = tuple(range(7001, 7031))
SIGMA_ONE_FIN  = 15e-3
TARGET_HZ      = 4.8e9
LOW_TARGET_HZ  = 4.2e9
VI_MARGIN      = 0.2

# ring scan, one run a seed
RING_STEP      = "4p"
# Seed 7021's ring sat at its operating point for 2.7 ns in band 0 before it started.
RING_START     = 3.5e-9
BAND_SETTLE    = 0.12e-9
LEVEL_SETTLE   = 0.08e-9
# A window that holds under two crossings reads as a bound (window_rate).
LEVEL_WINDOWS  = (0.42e-9, 0.3e-9, 0.3e-9)
EDGE           = 10e-12

# quad run, one a seed
# Against a 1 ps step, err3s_ps over seeds 7001, 7006, 7013 and 7016 (CCM = 1) read 9.577 ps at 2 ps and 9.594
# ps at 1 ps, and no spacing moved by more than 0.029 ps.
QUAD_STEP      = "2p"
# From the operating point the ring starts within about 1.1 ns, and the spacings of seed 7001 moved by under
# 0.02 ps between a start at 1.5 ns and one at 3 ns.
QUAD_SETTLE    = 2.0e-9
QUAD_CYCLES    = 3
DIVIDE_TOLERANCE = 0.05
# The quad run's ring against the scan's figure at the same band and VI, which reads from a few crossings.
RING_TOLERANCE = 0.1

# The operating point of some seeds fails with the deck's own options (seed 7008 at ss, in the bias core and
# the ring's metastable state), so each of these is tried in turn and the run says which one it took. Only an
# operating point that fails is retried. A ring that does not start from the one found fails the bench.
FALLBACK_OPTIONS = (
    ".option rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50 klu",
    ".option rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50",
    ".option rshunt=1e7 klu",
)

CELLS = ("bias", "vco", "div2", "cml2cmos", "sampler")
PHASES = ("0", "90", "180", "270")
LANES = "abcd"
INSTANCES = (
    ("xbias", "bias"), ("xvco", "vco"), ("xdiv2", "div2"),
    *((name, "cml2cmos") for name in ("xbuf0", "xbuf180", "xbuf90", "xbuf270", "xbuffb", "xbufdum")),
    *((f"xs{phase}{lane}", "sampler") for phase in PHASES for lane in LANES),
)
BLOCKS = {
    "bias": ("xbias",),
    "vco": ("xvco",),
    "div2": ("xdiv2",),
    "buffers": ("xbuf0", "xbuf180", "xbuf90", "xbuf270", "xbuffb", "xbufdum"),
    "samplers": tuple(f"xs{phase}{lane}" for phase in PHASES for lane in LANES),
}
SPACINGS = ("0-90", "90-180", "180-270", "270-0")


# ------------------------------------------------------------------------------------------------------------
# Cells and threshold offsets
# ------------------------------------------------------------------------------------------------------------

def parse_cells(text):
    """Subcircuits of a flat netlist: name to (port list, body lines)."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if name is not None:
                raise BenchError(f"the subcircuit {name} holds another ({fields[1]})")
            name, ports, body = fields[1].lower(), fields[2:], []
        elif word == ".ends":
            if name is None:
                raise BenchError("the netlist ends a subcircuit it never opened")
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line.split("$")[0].rstrip())
    if name is not None:
        raise BenchError(f"the subcircuit {name} has no .ends")
    return cells


def is_device(line):
    return line.strip()[:1].lower() == "n"


def device_fins(line):
    for field in line.split()[5:]:
        if field.lower().startswith("nfin="):
            try:
                fins = float(field.split("=", 1)[1])
            except ValueError:
                break
            if fins > 0:
                return fins
    raise BenchError(f"the device line '{line.strip()}' gives no fin count")


def draw_offsets(cells, seed, instances=INSTANCES):
    """Each instance's own threshold offsets (V), one a device in netlist order, drawn in instance order from
    numpy's default_rng(seed) with sigma 15 mV over the root of the device's fin count."""
    generator = np.random.default_rng(seed)
    offsets = {}
    for instance, cell in instances:
        if cell not in cells:
            raise BenchError(f"the netlist holds no {cell} subcircuit for {instance}")
        devices = [line for line in cells[cell][1] if is_device(line)]
        if not devices:
            raise BenchError(f"the {cell} subcircuit holds no devices")
        sigmas = np.array([SIGMA_ONE_FIN / math.sqrt(device_fins(line)) for line in devices])
        offsets[instance] = sigmas * generator.standard_normal(len(devices))
    return offsets


def offset_netlist(cells, offsets, instances=INSTANCES, blocks=None):
    """Subcircuit copies named CELL_INSTANCE, each device with its own delvtrand. With blocks given, only the
    instances of those blocks keep their offsets and the rest read zero."""
    kept = None if blocks is None else {name for block in blocks for name in BLOCKS[block]}
    text = []
    for instance, cell in instances:
        ports, body = cells[cell]
        values = iter(offsets[instance])
        text.append(f".subckt {cell}_{instance} {' '.join(ports)}")
        for line in body:
            if is_device(line):
                value = next(values)
                if kept is not None and instance not in kept:
                    value = 0.0
                if re.search(r"(?i)\bdelvtrand\s*=", line):
                    raise BenchError(f"the {cell} device line '{line.strip()}' already sets delvtrand")
                line = f"{line} delvtrand={value:.6e}"
            text.append(line)
        text.append(f".ends {cell}_{instance}")
        text.append("")
    return "\n".join(text)


# ------------------------------------------------------------------------------------------------------------
# Band search and VI
# ------------------------------------------------------------------------------------------------------------

def vi_levels(vdd):
    return (VI_MARGIN, vdd / 2, vdd - VI_MARGIN)


def ring_schedule(vdd, codes=range(16)):
    """Band and VI steps of the seed's ring scan, the window of each (code, level) and the stop time."""
    levels = vi_levels(vdd)
    code_steps, vi_steps = [(0.0, codes[0])], [(0.0, levels[0])]
    windows, time = {}, RING_START
    for position, code in enumerate(codes):
        if position:
            for steps, value in ((code_steps, code), (vi_steps, levels[0])):
                steps += [(time, steps[-1][1]), (time + EDGE, value)]
            time += BAND_SETTLE
        for index, level in enumerate(levels):
            if index:
                vi_steps += [(time, vi_steps[-1][1]), (time + EDGE, level)]
            windows[code, index] = (time + LEVEL_SETTLE, time + LEVEL_SETTLE + LEVEL_WINDOWS[index])
            time += LEVEL_SETTLE + LEVEL_WINDOWS[index]
    return code_steps, vi_steps, windows, time


def band_search(at_vmid, target):
    """The band the loop's search chooses: four binary trials at VI = VMID, then the code or its upper
    neighbour, whichever is nearer the target."""
    if len(at_vmid) != 16:
        raise BenchError(f"the band search needs 16 bands, not {len(at_vmid)}")
    code = 0
    for bit in (8, 4, 2, 1):
        if at_vmid[code | bit] <= target:
            code |= bit
    if code < 15 and at_vmid[code + 1] - target < target - at_vmid[code]:
        code += 1
    return code


def frequency_at(volts, frequencies, vi):
    """Frequency at vi by linear interpolation over a band's VI levels."""
    return float(np.interp(vi, volts, frequencies))


def vi_for(volts, frequencies, target):
    """VI at which a band runs at the target, or None where its VI range misses it."""
    return model_vi_for({"f_hz": frequencies}, volts, target)


def reaches(table, volts, target):
    """Whether any band holds the target with VI inside its range."""
    return any(vi_for(volts, table[code], target) is not None for code in range(16))


def band_choice(table, volts, vmid, target):
    """The searched band, its VI for the target (clamped to the range ends) and whether any band reaches it."""
    at_vmid = [frequency_at(volts, table[code], vmid) for code in range(16)]
    code = band_search(at_vmid, target)
    vi = vi_for(volts, table[code], target)
    if vi is None:
        vi = volts[-1] if table[code][-1] < target else volts[0]
    return code, vi, reaches(table, volts, target)


def swing_crossings(time, volts, level):
    """Zero crossings of a differential clock that swings past +-level on each side, so that the small
    chatter of a ring that has not started yet counts as none."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    beyond = np.nonzero(np.abs(volts) >= level)[0]
    if beyond.size < 2:
        return np.array([])
    signs = np.sign(volts[beyond])
    zeros = measure.crossings(time, volts)
    found = []
    for index in np.nonzero(signs[1:] != signs[:-1])[0]:
        inside = zeros[(zeros >= time[beyond[index]]) & (zeros <= time[beyond[index + 1]])]
        found.append(inside[-1])
    return np.array(found)


def window_rate(time, ring, start, stop, level):
    """Ring frequency in a window. A window with fewer than two full-swing crossings holds a ring slower than
    one over its length, and that bound stands in for the frequency, because it lies well under both targets."""
    found = swing_crossings(time, ring, level)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        return 1 / (stop - start)
    return (found.size - 1) / (2 * (found[-1] - found[0]))


def ring_table(path, vdd):
    """Each band's ring frequency at the scan's VI levels, and the mean VMID over the scan."""
    _, _, windows, stop = ring_schedule(vdd)
    wave = measure.read_wrdata(path, 3)
    time, ring = wave[:, 0], wave[:, 1] - wave[:, 2]
    if time[-1] < stop - 1e-13:
        raise BenchError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the scan's last window")
    levels = len(vi_levels(vdd))
    table = {code: [0.0] * levels for code in range(16)}
    for code in range(16):
        start, end = windows[code, 0][0], windows[code, levels - 1][1]
        inside = (time >= start) & (time <= end)
        swing = ring[inside]
        if swing.size == 0 or swing_crossings(time[inside], swing, vdd / 2).size < 2:
            raise BenchError(f"the ring does not run in band {code} ({start * 1e9:.3f} to {end * 1e9:.3f} ns)")
        for index in range(levels):
            table[code][index] = window_rate(time, ring, *windows[code, index], vdd / 4)
    vmid = measure.window_mean(time, wave[:, 3], RING_START, stop)
    return table, vmid


# ------------------------------------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------------------------------------

def cycle_spacings(edges, start, cycles):
    """Mean spacings 0-90, 90-180, 180-270 and 270-0 less a quarter of the measured period, and the period.

    edges holds the rising crossings of CK0, CK90, CK180 and CK270. Each cycle runs from a CK0 edge after start
    through the next CK90, CK180 and CK270 edges to the next CK0 edge, and must hold exactly one edge of each.
    """
    if len(edges) != 4:
        raise BenchError(f"the spacing needs four phases, not {len(edges)}")
    edges = [np.asarray(edge, float) for edge in edges]
    first = edges[0][edges[0] >= start]
    if first.size < cycles + 1:
        raise BenchError(f"CK0 gives {first.size} rising edges after {start * 1e9:.3f} ns, fewer than "
                         f"{cycles + 1}: the chain does not divide")
    gaps = []
    for cycle in range(cycles):
        begin, end = first[cycle], first[cycle + 1]
        chain = [begin]
        for phase in range(1, 4):
            inside = edges[phase][(edges[phase] > begin) & (edges[phase] < end)]
            if inside.size != 1:
                raise BenchError(f"CK{PHASES[phase]} gives {inside.size} rising edges in the cycle from "
                                 f"{begin * 1e9:.4f} ns, not one")
            chain.append(float(inside[0]))
        chain.append(end)
        if not all(later > earlier for earlier, later in zip(chain, chain[1:])):
            raise BenchError(f"the phases rise out of order in the cycle from {begin * 1e9:.4f} ns")
        gaps.append(np.diff(chain))
    gaps = np.array(gaps)
    period = float(np.mean(gaps.sum(axis=1)))
    return gaps.mean(axis=0) - period / 4, period


def spread_figure(spacings, seeds=SEEDS):
    """|mean| + 3 sigma over the seeds of each spacing, the worst of the four and its name.

    spacings maps each seed to its four spacing errors (s). Every seed must be present.
    """
    missing = [seed for seed in seeds if seed not in spacings]
    if missing:
        raise BenchError(f"no spacings for seeds {', '.join(map(str, missing))}")
    if len(seeds) < 2:
        raise BenchError("the spread needs at least two seeds")
    rows = [np.asarray(spacings[seed], float) for seed in seeds]
    if any(row.shape != (4,) or not np.all(np.isfinite(row)) for row in rows):
        raise BenchError("every seed needs four finite spacings")
    rows = np.array(rows)
    each = np.abs(rows.mean(axis=0)) + 3 * rows.std(axis=0, ddof=1)
    worst = int(np.argmax(each))
    return float(each[worst]), SPACINGS[worst], each, rows.mean(axis=0), rows.std(axis=0, ddof=1)


def quad_spacings(path, vdd):
    """The seed's four spacing errors, its output period and its ring frequency from the quad run's file."""
    wave = measure.read_wrdata(path, 6)
    time = wave[:, 0]
    if time[-1] < quad_stop() - 1e-13:
        raise BenchError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the run's stop")
    edges = [measure.rising_edges(time, wave[:, 1 + phase], vdd / 2) for phase in range(4)]
    differential = wave[:, 5] - wave[:, 6]
    inside = time >= QUAD_SETTLE
    if differential[inside].max() < vdd / 2 or differential[inside].min() > -vdd / 2:
        raise BenchError(f"the ring does not run after {QUAD_SETTLE * 1e9:.1f} ns (CKP less CKN from "
                         f"{differential[inside].min():.3f} to {differential[inside].max():.3f} V)")
    spacing, period = cycle_spacings(edges, QUAD_SETTLE, QUAD_CYCLES)
    end = QUAD_SETTLE + QUAD_CYCLES * period
    ring = measure.window_frequency(time, differential, QUAD_SETTLE, end)
    if abs(period * ring / 2 - 1) > DIVIDE_TOLERANCE:
        raise BenchError(f"the outputs run at {1e-9 / period:.3f} GHz with the ring at {ring / 1e9:.3f} GHz: "
                         "the chain does not divide by 2")
    return spacing, period, ring


def quad_stop():
    return QUAD_SETTLE + (QUAD_CYCLES + 1.5) / (TARGET_HZ / 2 * 0.95)


# ------------------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------------------

def option_ladder(body):
    """The deck with its option line replaced by each of FALLBACK_OPTIONS in turn, as the model bench's
    simulate takes its ladder."""
    for option in FALLBACK_OPTIONS:
        yield f"'{option}'", OPTION.sub(option, body, count=1)


def simulate(folder, name, body):
    return model_simulate(folder, name, body, ladder=option_ladder)


def filter_parts(netlist, corner):
    values = measure.filter_values(netlist, corner["rscale"], corner["cscale"])
    return {"rp": f"{values['rp_ohm']:.6e}", "cp": f"{values['cp_f']:.6e}", "cm": f"{values['cm_f']:.6e}"}


def ring_run(folder, parts, corner, filter_values, seed):
    code_steps, vi_steps, _, stop = ring_schedule(corner["vdd"])
    lines = [pwl("Vvi", "vi", "0", vi_steps)]
    for bit in range(4):
        lines.append(pwl(f"Vb{bit}", f"b{bit}", "0",
                         [(time, corner["vdd"] * ((code >> bit) & 1)) for time, code in code_steps]))
    name = f"ring_{seed}"
    control = [f"tran 1p {stop:.7e} 0 {RING_STEP}", f"wrdata {name}.txt v(ckp) v(ckn) v(vmid)"]
    simulate(folder, name, deck(f"quad ring, seed {seed}", parts, "quad_ring.sp",
                                {"ccm": corner["ccm"], **filter_values}, lines, control))
    return ring_table(folder / f"{name}.txt", corner["vdd"])


def quad_run(folder, parts, corner, filter_values, seed, code, vi, tag="", expected=None):
    name = f"quad_{seed}{tag}"
    control = [f"tran 1p {quad_stop():.7e} 0 {QUAD_STEP}",
               f"wrdata {name}.txt v(ck0) v(ck90) v(ck180) v(ck270) v(ckp) v(ckn)"]
    simulate(folder, name, deck(f"quad chain, seed {seed}{tag}", parts, "quad.sp",
                                {"ccm": corner["ccm"], "code": code, "vin": f"{vi:.6f}", **filter_values},
                                [], control))
    spacing, period, ring = quad_spacings(folder / f"{name}.txt", corner["vdd"])
    if expected and abs(ring / expected - 1) > RING_TOLERANCE:
        raise BenchError(f"the ring of seed {seed}{tag} runs at {ring / 1e9:.3f} GHz in its quad run, where its "
                         f"scan gave {expected / 1e9:.3f} GHz")
    return spacing, period, ring


def seed_cells(folder, cells, seed, blocks=None, tag=""):
    path = folder / f"cells_{seed}{tag}.sp"
    path.write_text(offset_netlist(cells, draw_offsets(cells, seed), blocks=blocks))
    return path


SEED_FIELDS = ["seed", "band", "vi_v", "ring_ghz", "out_ghz", "reach_4p2", "reach_4p8",
              *(f"spacing_{name}_ps" for name in SPACINGS)]


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(SEED_FIELDS)
        writer.writerows(rows)


def read_seeds(path):
    """Each seed's band and VI from a quad_seeds.csv or quad_bands.csv, None for a seed whose band reads none."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    chosen = {}
    for row in rows:
        try:
            if row["band"] == "none":
                chosen[int(row["seed"])] = None
                continue
            chosen[int(row["seed"])] = (int(row["band"]), float(row["vi_v"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path} holds a row that is not a seed's band and VI: {row}") from None
    missing = [seed for seed in SEEDS if seed not in chosen]
    if missing:
        raise BenchError(f"{path} has no row for seeds {', '.join(map(str, missing))}")
    return chosen


def search_bands(folder, header, cells, corner, filter_values):
    """Each seed's band and VI from its own ring scan, written to quad_bands.csv."""
    volts = list(vi_levels(corner["vdd"]))
    chosen = {}
    for seed in SEEDS:
        parts = [header, str(seed_cells(folder, cells, seed))]
        table, vmid = ring_run(folder, parts, corner, filter_values, seed)
        chosen[seed] = band_choice(table, volts, vmid, TARGET_HZ)[:2]
        print(f"seed {seed}: band {chosen[seed][0]}, VI {chosen[seed][1]:.4f} V")
    with open(folder / "quad_bands.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "band", "vi_v"])
        writer.writerows([seed, code, f"{vi:.5f}"] for seed, (code, vi) in chosen.items())
    return chosen


def full_run(folder, header, cells, corner, filter_values):
    """Every seed's band search and quad run: the band and VI chosen, the spacings, and the seeds that miss."""
    volts = list(vi_levels(corner["vdd"]))
    rows, spacings, chosen, misses = [], {}, {}, 0
    for seed in SEEDS:
        parts = [header, str(seed_cells(folder, cells, seed))]
        table, vmid = ring_run(folder, parts, corner, filter_values, seed)
        code, vi, reach_high = band_choice(table, volts, vmid, TARGET_HZ)
        _, _, reach_low = band_choice(table, volts, vmid, LOW_TARGET_HZ)
        if not (reach_high and reach_low):
            misses += 1
        expected = frequency_at(volts, table[code], vi)
        spacing, period, ring = quad_run(folder, parts, corner, filter_values, seed, code, vi, expected=expected)
        spacings[seed], chosen[seed] = spacing, (code, vi)
        rows.append([seed, code, f"{vi:.5f}", f"{ring / 1e9:.4f}", f"{1e-9 / period:.4f}", int(reach_low),
                     int(reach_high), *(f"{value * 1e12:.4f}" for value in spacing)])
        print(f"seed {seed}: band {code}, VI {vi:.4f} V, ring {ring / 1e9:.4f} GHz, spacings "
              + " ".join(f"{value * 1e12:+.3f}" for value in spacing) + " ps")
    write_table(folder / "quad_seeds.csv", rows)
    return chosen, spacings, misses


SPLIT_ORDER = ("buffers", "div2", "vco", "bias", "samplers")
SPLIT_FIELDS = ["block", "err3s_ps", "worst", *(f"sigma3_{name}_ps" for name in SPACINGS),
                *(f"mean_{name}_ps" for name in SPACINGS), "seeds", "stalled"]


def split_run(folder, header, cells, corner, filter_values, chosen):
    """Each block's figures with mismatch on that block alone, at each seed's band and VI. The table is written
    again after each block, so that a run stopped early keeps the blocks it finished."""
    rows = []
    blocks = os.environ.get("QUAD_SPLIT_BLOCKS", ",".join(SPLIT_ORDER)).split(",")
    unknown = [block for block in blocks if block not in BLOCKS]
    if unknown:
        raise BenchError(f"QUAD_SPLIT_BLOCKS names {', '.join(unknown)}, not one of {', '.join(BLOCKS)}")
    for block in blocks:
        alone, stalled = {}, []
        for seed in SEEDS:
            if chosen[seed] is None:
                print(f"note: seed {seed} has no band, so its runs are left out of the split")
                stalled.append(seed)
                continue
            parts = [header, str(seed_cells(folder, cells, seed, blocks=[block], tag=f"_{block}"))]
            code, vi = chosen[seed]
            try:
                alone[seed] = quad_run(folder, parts, corner, filter_values, seed, code, vi, tag=f"_{block}")[0]
            except (BenchError, measure.MeasureError) as error:
                print(f"note: seed {seed} with {block} mismatch alone: {error}")
                stalled.append(seed)
        kept = [seed for seed in SEEDS if seed in alone]
        worst, name, each, mean, sigma = spread_figure(alone, kept)
        print(f"err3s_{block}_ps = {worst * 1e12:.3f}")
        print(f"sigma3_{block}_ps = {3 * sigma.max() * 1e12:.3f}")
        rows.append([block, f"{worst * 1e12:.3f}", name, *(f"{value * 1e12:.3f}" for value in 3 * sigma),
                     *(f"{value * 1e12:.3f}" for value in mean), len(kept), " ".join(map(str, stalled))])
        with open(folder / "quad_split.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(SPLIT_FIELDS)
            writer.writerows(rows)


def report(spacings):
    worst, name, each, mean, sigma = spread_figure(spacings)
    for index, spacing in enumerate(SPACINGS):
        print(f"spacing {spacing}: mean {mean[index] * 1e12:+.3f} ps, sigma {sigma[index] * 1e12:.3f} ps, "
              f"|mean| + 3 sigma {each[index] * 1e12:.3f} ps")
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/quad")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    corner = corner_values(os.environ)
    text = Path(netlist).read_text()
    cells = parse_cells(text)
    for cell in CELLS:
        if cell not in cells:
            raise BenchError(f"$SIGNOFF_NETLIST holds no {cell} subcircuit")
    filter_values = filter_parts(text, corner)
    split = os.environ.get("QUAD_SPLIT", "") == "1"
    bands = os.environ.get("QUAD_BANDS")

    if split:
        if bands:
            chosen = read_seeds(bands)
            print(f"note: bands and VI from {bands}")
        else:
            chosen = search_bands(folder, header, cells, corner, filter_values)
        split_run(folder, header, cells, corner, filter_values, chosen)
    else:
        chosen, spacings, misses = full_run(folder, header, cells, corner, filter_values)
        print(f"err3s_ps = {report(spacings) * 1e12:.3f}")
        print(f"band_reach_fail = {misses}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.0f}")


# ------------------------------------------------------------------------------------------------------------
# Split table
# ------------------------------------------------------------------------------------------------------------

# the spacing's own 3 sigma by block (arkquadpll architecture, section 5)
SHARES = {"vco": 0.8, "div2": 0.9, "buffers": 1.1}
MODES = {"cc": "CCM = 1", "fallback": "CCM = 0"}


def read_split(path):
    """Each block's worst figure, worst spacing and worst 3 sigma (ps) from a quad_split.csv, None for a block
    that the run did not reach."""
    try:
        with open(path, newline="") as stream:
            rows = {row["block"]: row for row in csv.DictReader(stream)}
    except (OSError, KeyError) as error:
        raise BenchError(f"can't read the split table {path}: {error}") from None
    unknown = sorted(set(rows) - set(BLOCKS))
    if unknown or not rows:
        raise BenchError(f"{path} holds no block rows, or rows for {', '.join(unknown)}")
    try:
        return {block: (float(rows[block]["err3s_ps"]), rows[block]["worst"],
                        max(float(rows[block][f"sigma3_{name}_ps"]) for name in SPACINGS),
                        int(rows[block]["seeds"]), rows[block]["stalled"].split())
                if block in rows else None for block in BLOCKS}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise BenchError(f"{path} holds a block row without its figures") from None


def split_table(runs, command):
    """The split document from each mode's quad_split.csv (mode to (path, run description))."""
    lines = [f".. Generated by {command} (benches/quad.py --table) from the quad bench's split runs. Do not edit.",
             "", "Quadrature split by block", "=========================", "",
             "The quad bench was run with threshold mismatch on one block at a time over its 30 seeds, each seed at "
             "the band and VI that its own ring scan and the band search give. Each block's worst spacing figure "
             "(abs(mean) + 3 sigma over the seeds) "
             "and the worst spacing's own 3 sigma are given against that block's share of the 1.6 ps that the "
             "arkquadpll architecture (section 5) leaves for the spacing's own 3 sigma. The figures come from "
             "schematic runs at ss.", ""]
    for number, (mode, (path, run)) in enumerate(sorted(runs.items()), start=1):
        figures = read_split(path)
        title = f"{number}. {MODES[mode]}"
        lines += [title, "-" * len(title), "", f"The table below gives the split of {run}.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - block", "     - worst spacing", "     - abs(mean) + 3 sigma (ps)", "     - 3 sigma (ps)",
                  "     - share (ps)", "     - seeds"]
        for block in BLOCKS:
            if figures[block] is None:
                lines += [f"   * - {block}", "     - not run", "     -", "     -", "     -", "     -"]
                continue
            worst, name, sigma3, seeds, stalled = figures[block]
            share = SHARES.get(block)
            lines += [f"   * - {block}", f"     - {name}", f"     - {worst:.3f}", f"     - {sigma3:.3f}",
                      f"     - {share:.1f}" + (" (over)" if sigma3 > share else "") if share else "     - none",
                      f"     - {seeds}" + (f" ({', '.join(stalled)} stalled)" if stalled else "")]
        lines.append("")
    return "\n".join(lines)


def write_split_table(arguments):
    target, *pairs = arguments
    runs = {}
    for pair in pairs:
        mode, _, rest = pair.partition("=")
        path, _, run = rest.partition(":")
        if mode not in MODES or not path:
            raise BenchError(f"'{pair}' is not MODE=CSV:RUN with MODE cc or fallback")
        runs[mode] = (path, run or path)
    if not runs:
        raise BenchError("no split run given")
    Path(target).write_text(split_table(runs, "make quad-split") + "\n")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] in (["-h"], ["--help"]):
            print(__doc__)
        elif sys.argv[1:2] == ["--table"]:
            write_split_table(sys.argv[2:])
        else:
            main()
    except (BenchError, measure.MeasureError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)

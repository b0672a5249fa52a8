# ------------------------------------------------------------------------------------------------------------
# quad.py  Quadrature bench: mismatch seeds, band search, phase spacing
# ------------------------------------------------------------------------------------------------------------
"""Quadrature spacing of the clock chain over fixed mismatch seeds, at one corner and divider mode.

Run through signoff (`signoff sim signoff/arkquadpll.toml quad --corner ss --at ccm=1`). The full run prints
err3s_ps and band_reach_fail over the first 30 seeds, err3s_100_ps over all 100, and op_fallback_seeds, the seeds
whose operating point needed the shared ladder. The seeds run on WORKERS threads, one ngspice run each at a time.
Environment:

    QUAD_SPLIT=1      in place of the full run, search each seed's band and VI as the full run does, then run
                      every seed once for each block (buffers, div2, vco, bias, samplers) with mismatch on that
                      block alone, print err3s_BLOCK_ps, sigma3_BLOCK_ps and op_fallback_BLOCK_seeds and write
                      quad_split.csv after each block (make quad-split). A seed whose chain stalls is named in
                      the table with the reason, and the block's figures are over the other seeds.
    QUAD_BANDS=FILE   with QUAD_SPLIT=1, take each seed's band and VI from a quad_seeds.csv or quad_bands.csv
    QUAD_SPLIT_BLOCKS=LIST   with QUAD_SPLIT=1, the blocks to run, comma-separated, in place of all five

    python -m benches.quad --table OUT.rst cc=CSV:RUN [fallback=CSV:RUN ...]   writes the split table; a mode
                      named again takes further blocks from that run
"""
import csv
import math
import os
import re
import resource
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure
from benches.model import corner_values, netlist
from benches.spice import FATAL, OP_FAILED, BenchError, fallbacks, preset_lines
from benches.model import vi_for as model_vi_for

# The first 30 seeds are quad_error's and band_reach_fail's. The spacing figure over 30 seeds moves by 0.6 to
# 1.1 ps from one seed set to another, so the full set of 100 is held to the same 3 ps as well.
SEEDS          = tuple(range(7001, 7101))
ROW_SEEDS      = SEEDS[:30]
# Seeds run on this many worker threads, each with its own folder and one ngspice run at a time. The figures do
# not depend on the count: each seed's runs are its own. With one worker a mode the bench held two cores of the
# sign-off until 88 minutes in, against 53 with two, and other benches waited behind it (design failure notes,
# 50.9).
WORKERS        = 2
SIGMA_ONE_FIN  = 15e-3
TARGET_HZ      = 4.8e9
LOW_TARGET_HZ  = 4.2e9
VI_MARGIN      = 0.2

# ring scan, one ngspice session a seed
RING_STEP      = "4p"
# The ring starts in band 0 at the bottom of VI. The scan goes on once the ring has swung fully for
# START_MARGIN, and at RING_START whether it has or not. Seed 7021's ring sat at its operating point for 2.7 ns
# on the first cells, and seed 7001's for 4.0 ns on the drawable div2 and buffers.
RING_START     = 6.0e-9
START_POLL     = 0.25e-9
START_MARGIN   = 0.3e-9
START_CROSSINGS = 3
BAND_SETTLE    = 0.12e-9
LEVEL_SETTLE   = 0.08e-9
# A window that holds under two crossings reads as a bound (window_rate).
LEVEL_WINDOWS  = (0.42e-9, 0.3e-9, 0.3e-9)

# quad run, one ngspice session a seed
# Checked on seeds 7001, 7006, 7013 and 7016 at ss in both modes, on KLU against the default solver at 1 ps (design
# failure notes, 37.2). At 3 ps the spacings moved by up to 0.213 ps, so 3 ps is not taken. At 2 ps they moved by
# at most 0.022 ps on three seeds and by 0.103 ps (CCM = 1) and 0.082 ps (CCM = 0) on seed 7001, whose edges
# scatter from cycle to cycle at 2 ps where at 1 ps they hold within 0.01 ps.
QUAD_STEP      = "2p"
# The spacings are read from QUAD_SETTLE after the ring's third full swing, or from RING_START where it has not
# swung by then. In the sign-off run of commit 8a57be6 (seeds 7001 to 7026 with CCM = 1 and 7001 to 7027 with
# CCM = 0, every ring swinging by 0.32 ns) the spacings read from 0.5 ns in place of 1 ns moved by at most
# 0.053 ps, no more than the 2 ps step's own scatter from cycle to cycle (up to 0.046 ps between three cycles
# and two read from 1 ns).
QUAD_SETTLE    = 0.5e-9
QUAD_CYCLES    = 3
QUAD_WINDOW    = (QUAD_CYCLES + 1.5) / (TARGET_HZ / 2 * 0.95)
DIVIDE_TOLERANCE = 0.05
# The quad run's ring against the scan's figure at the same band and VI, which reads from a few crossings.
RING_TOLERANCE = 0.1

CELLS = ("bias", "vco", "div2", "cml2cmos", "sampler")
PHASES = ("0", "90", "180", "270")
LANES = "abcd"
INSTANCES = (
    ("xbias", "bias"), ("xvco", "vco"), ("xdiv2", "div2"),
    *((name, "cml2cmos") for name in ("xbuf0", "xbuf180", "xbuf90", "xbuf270", "xbuffb", "xbufdum", "xbufdi",
                                       "xbufdq")),
    *((f"xs{phase}{lane}", "sampler") for phase in PHASES for lane in LANES),
)
BLOCKS = {
    "bias": ("xbias",),
    "vco": ("xvco",),
    "div2": ("xdiv2",),
    "buffers": ("xbuf0", "xbuf180", "xbuf90", "xbuf270", "xbuffb", "xbufdum", "xbufdi", "xbufdq"),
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


def instance_stream(seed, instance):
    """The instance's own random stream for a seed, keyed by its name, so that a device added to one cell
    redraws no other instance."""
    return np.random.default_rng([seed, zlib.crc32(instance.encode())])


def draw_offsets(cells, seed, instances=INSTANCES):
    """Each instance's own threshold offsets (V), one a device in netlist order, from the instance's own stream
    with sigma 15 mV over the root of the device's fin count."""
    offsets = {}
    for instance, cell in instances:
        generator = instance_stream(seed, instance)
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


class Bands:
    """Each band's ring frequencies at the VI levels, read through read(code) the first time a band is asked for,
    so that a scan reads only the bands that the search and the reach verdicts need."""

    def __init__(self, read):
        self.read, self.known = read, {}

    def __getitem__(self, code):
        if code not in range(16):
            raise BenchError(f"there is no band {code}")
        if code not in self.known:
            self.known[code] = list(self.read(code))
        return self.known[code]


class AtVmid:
    """The bands' frequencies at VI = VMID, by interpolation over each band's levels, as the search reads them.
    vmid may be a number or a function that gives the latest mean."""

    def __init__(self, table, volts, vmid):
        self.table, self.volts, self.vmid = table, volts, vmid

    def __len__(self):
        return 16

    def __getitem__(self, code):
        readings = self.table[code]
        vmid = self.vmid() if callable(self.vmid) else self.vmid
        return frequency_at(self.volts, readings, vmid)


def known_bands(table):
    return list(table.known) if isinstance(table, Bands) else list(table)


def reaches(table, volts, target, vmid):
    """Whether any band holds the target with VI inside its range. The bands already read are tried first, then
    the band that a search for the target ends at, then the rest outward from it, and the first band that holds
    the target ends the check."""
    def holds(code):
        return vi_for(volts, table[code], target) is not None

    if any(holds(code) for code in known_bands(table)):
        return True
    nearest = band_search(AtVmid(table, volts, vmid), target)
    return any(holds(code) for code in sorted(range(16), key=lambda code: (abs(code - nearest), code)))


def shared_band(chosen):
    """The band that most of the row seeds' searches chose (the lower code on a tie)."""
    if not chosen:
        raise BenchError("no row seed has chosen a band")
    codes = [code for code, _ in chosen.values()]
    return min(set(codes), key=lambda code: (-codes.count(code), code))


def band_choice(table, volts, vmid, target, first=None):
    """The searched band, its VI for the target (clamped to the range ends) and whether any band reaches it. With
    first given, that band is taken where it holds the target with VI inside its range, and only otherwise the
    search runs; the reach verdict then reads None."""
    if first is not None:
        vi = vi_for(volts, table[first], target)
        if vi is not None:
            return first, vi, None
    code = band_search(AtVmid(table, volts, vmid), target)
    vi = vi_for(volts, table[code], target)
    if vi is None:
        vi = volts[-1] if table[code][-1] < target else volts[0]
    return code, vi, reaches(table, volts, target, vmid)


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


def running_since(time, ring, vdd, least=START_CROSSINGS):
    """Time of the crossing from which the ring has swung past vdd/2 on each side at least least times, or None."""
    found = swing_crossings(time, ring, vdd / 2)
    return float(found[least - 1]) if found.size >= least else None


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


def quad_spacings(path, vdd, start):
    """The seed's four spacing errors, its output period and its ring frequency from the quad run's file (CKP,
    CKN, then CK0, CK90, CK180 and CK270), read from start (s)."""
    wave = measure.read_wrdata(path, 6)
    time = wave[:, 0]
    if time[-1] < start + QUAD_WINDOW - 1e-13:
        raise BenchError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the run's stop")
    differential = wave[:, 1] - wave[:, 2]
    edges = [measure.rising_edges(time, wave[:, 3 + phase], vdd / 2) for phase in range(4)]
    inside = time >= start
    if differential[inside].max() < vdd / 2 or differential[inside].min() > -vdd / 2:
        raise BenchError(f"the ring does not run after {start * 1e9:.2f} ns (CKP less CKN from "
                         f"{differential[inside].min():.3f} to {differential[inside].max():.3f} V)")
    spacing, period = cycle_spacings(edges, start, QUAD_CYCLES)
    end = start + QUAD_CYCLES * period
    ring = measure.window_frequency(time, differential, start, end)
    if abs(period * ring / 2 - 1) > DIVIDE_TOLERANCE:
        raise BenchError(f"the outputs run at {1e-9 / period:.3f} GHz with the ring at {ring / 1e9:.3f} GHz: "
                         "the chain does not divide by 2")
    return spacing, period, ring


# ------------------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------------------

def filter_parts(netlist, corner):
    values = measure.filter_values(netlist, corner["rscale"], corner["cscale"])
    return {"rp": f"{values['rp_ohm']:.6e}", "cp": f"{values['cp_f']:.6e}", "cm": f"{values['cm_f']:.6e}"}


class OperatingPointFailed(BenchError):
    pass


# A stop prints "doAnalyses:" with the last message that the solver left, which may be an old convergence note
# from the operating point, so that line is not read as a failure.
PAUSED = re.compile(r"condition met: stop[^\n]*\n\s*doAnalyses: [^\n]*")
READY = "quad-session-ready"


class Session:
    """ngspice in pipe mode, whose transient runs on to one stop at a time. The transcript goes to NAME.log."""

    def __init__(self, folder, name, body):
        self.folder, self.name = folder, name
        (folder / f"{name}.sp").write_text(body)
        self.log_path = folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.running = False
        self.command("set noaskquit")
        self.command("set wr_singlescale")

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {READY}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise BenchError(f"ngspice has ended before '{text}' in {self.name}; see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == READY:
                return "".join(lines)
            lines.append(line)
        raise BenchError(f"ngspice ended during '{text}' in {self.name}; see {self.log_path}")

    def checked(self, text):
        """A command whose output must hold no error."""
        output = self.command(text)
        found = FATAL.search(output)
        if found:
            raise BenchError(f"ngspice refused '{text}' in {self.name} ({found[0].strip()}); see {self.log_path}")
        return output

    def run_to(self, when, step, stop):
        """Run the transient (maximum step, stop time) on to the first time point past when (s)."""
        # A stop at an exact time holds only where a time point lands on it, which it seldom does once the run
        # has started, and a stop past a time holds from then on, so each stop replaces the last.
        self.command("delete all")
        self.command(f"stop when time gt {when:.7e}")
        text = self.command("resume" if self.running else f"tran 1p {stop:.7e} 0 {step}")
        if not self.running and OP_FAILED.search(text):
            raise OperatingPointFailed(f"the operating point of {self.name} failed; see {self.log_path}")
        self.running = True
        found = FATAL.search(PAUSED.sub("", text))
        if found:
            raise BenchError(f"ngspice failed in {self.name} ({found[0].strip()}); see {self.log_path}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


class Run:
    """A session's transient with its vectors read back after every stop."""

    def __init__(self, session, vectors, step, stop):
        self.session, self.vectors, self.step, self.stop = session, vectors, step, stop
        self.path = session.folder / f"{session.name}.txt"
        self.wave = None

    def advance(self, when):
        self.session.run_to(when, self.step, self.stop)
        self.session.checked(f"wrdata {self.path.name} {' '.join(self.vectors)}")
        self.wave = measure.read_wrdata(self.path, len(self.vectors))
        if self.wave[-1, 0] < when - 1e-13:
            raise BenchError(f"{self.path} ends at {self.wave[-1, 0] * 1e9:.3f} ns, before the stop at "
                             f"{when * 1e9:.3f} ns")

    def ring(self):
        """CKP less CKN, which every run names first."""
        return self.wave[:, 0], self.wave[:, 1] - self.wave[:, 2]

    def wait_for_ring(self, vdd, margin):
        """Run on until the ring has swung fully for margin, or to RING_START if it does not start, and give
        the time reached."""
        while True:
            time, ring = self.ring()
            since = running_since(time, ring, vdd)
            ready = RING_START if since is None else min(since + margin, RING_START)
            if time[-1] >= ready - 1e-13:
                return float(time[-1])
            self.advance(min(ready, time[-1] + START_POLL))


def started_run(folder, name, body, vectors, step, stop):
    """A Run past its operating point and first stop, and the change that its operating point needed (None for
    the deck's own options). An operating point that fails is tried again with each step of the benches' shared
    ladder in turn."""
    attempts = [(None, body), *fallbacks(body)]
    for index, (change, text) in enumerate(attempts):
        if change:
            print(f"note: the operating point of {name} failed, so it was run with {change}")
        session = Session(folder, f"{name}_retry{index}" if index else name, text)
        try:
            run = Run(session, vectors, step, stop)
            run.advance(START_POLL)
            return run, change
        except OperatingPointFailed:
            session.close()
            if index + 1 == len(attempts):
                raise
        except BaseException:
            session.close()
            raise


def session_deck(title, parts, body, params, lines):
    return "\n".join([*netlist(title, parts, body, params, lines), ".end", ""])


# ------------------------------------------------------------------------------------------------------------
# Ring scan and quad run
# ------------------------------------------------------------------------------------------------------------

def scan_stop():
    """End of a scan that reads all 16 bands."""
    band = BAND_SETTLE + len(LEVEL_WINDOWS) * LEVEL_SETTLE + sum(LEVEL_WINDOWS)
    return RING_START + 16 * band + START_POLL


class RingScan:
    """One seed's ring, started in band 0 at the bottom of VI. Each band is then read at the three VI levels
    when the search asks for it."""

    def __init__(self, run, vdd):
        self.run, self.vdd = run, vdd
        self.levels = vi_levels(vdd)
        self.begin = run.wait_for_ring(vdd, START_MARGIN)

    def vmid(self):
        wave = self.run.wave
        return measure.window_mean(wave[:, 0], wave[:, 3], self.begin, wave[-1, 0])

    def band(self, code):
        session = self.run.session
        for bit in range(4):
            session.checked(f"alter vb{bit} {self.vdd * ((code >> bit) & 1):.5f}")
        windows, settle = [], BAND_SETTLE
        for level, length in zip(self.levels, LEVEL_WINDOWS):
            session.checked(f"alter vvi {level:.5f}")
            begin = self.run.wave[-1, 0] + settle + LEVEL_SETTLE
            self.run.advance(begin + length)
            windows.append((begin, begin + length))
            settle = 0.0
        time, ring = self.run.ring()
        inside = (time >= windows[0][0]) & (time <= windows[-1][1])
        if swing_crossings(time[inside], ring[inside], self.vdd / 2).size < 2:
            raise BenchError(f"the ring does not run in band {code} ({windows[0][0] * 1e9:.3f} to "
                             f"{windows[-1][1] * 1e9:.3f} ns)")
        return [window_rate(time, ring, *window, self.vdd / 4) for window in windows]


def ring_run(folder, parts, corner, filter_values, seed, reach=True, first=None):
    """The seed's band and VI for the target from its own ring scan, the scan's frequency there, whether any
    band holds 4.8 GHz and 4.2 GHz (None with reach False), the bands read and the operating point's fallback
    (None where the deck's own options held). With first given (and reach False), the scan reads that band
    first and searches only where it misses the target (band_choice)."""
    vdd = corner["vdd"]
    volts = list(vi_levels(vdd))
    lines = [f"Vvi vi 0 {volts[0]:.5f}", *(f"Vb{bit} b{bit} 0 0" for bit in range(4)), *preset_lines(vdd)]
    body = session_deck(f"quad ring, seed {seed}", parts, "quad_ring.sp", {"ccm": corner["ccm"], **filter_values},
                        lines)
    run, change = started_run(folder, f"ring_{seed}", body, ("v(ckp)", "v(ckn)", "v(vmid)"), RING_STEP,
                              scan_stop())
    try:
        scan = RingScan(run, vdd)
        table = Bands(scan.band)
        code, vi, reach_high = band_choice(table, volts, scan.vmid, TARGET_HZ, None if reach else first)
        reach_low = reaches(table, volts, LOW_TARGET_HZ, scan.vmid) if reach else None
        expected = frequency_at(volts, table[code], vi)
    finally:
        run.session.close()
    return code, vi, expected, reach_high if reach else None, reach_low, dict(table.known), change


def quad_run(folder, parts, corner, filter_values, seed, code, vi, tag="", expected=None):
    vdd = corner["vdd"]
    body = session_deck(f"quad chain, seed {seed}{tag}", parts, "quad.sp",
                        {"ccm": corner["ccm"], "code": code, "vin": f"{vi:.6f}", **filter_values},
                        preset_lines(vdd))
    vectors = ("v(ckp)", "v(ckn)", "v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
    run, change = started_run(folder, f"quad_{seed}{tag}", body, vectors, QUAD_STEP,
                              RING_START + QUAD_WINDOW + START_POLL)
    try:
        start = run.wait_for_ring(vdd, QUAD_SETTLE)
        run.advance(start + QUAD_WINDOW)
    finally:
        run.session.close()
    spacing, period, ring = quad_spacings(run.path, vdd, start)
    if expected and abs(ring / expected - 1) > RING_TOLERANCE:
        raise BenchError(f"the ring of seed {seed}{tag} runs at {ring / 1e9:.3f} GHz in its quad run, where its "
                         f"scan gave {expected / 1e9:.3f} GHz")
    return spacing, period, ring, change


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
    chosen = {}
    for seed in SEEDS:
        parts = [header, str(seed_cells(folder, cells, seed))]
        code, vi, *_, read, change = ring_run(folder, parts, corner, filter_values, seed, reach=False)
        chosen[seed] = (code, vi)
        print(f"seed {seed}: band {code}, VI {vi:.4f} V, {len(read)} bands read")
    with open(folder / "quad_bands.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "band", "vi_v"])
        writer.writerows([seed, code, f"{vi:.5f}"] for seed, (code, vi) in chosen.items())
    return chosen


def seed_run(folder, header, cells, corner, filter_values, seed, first=None):
    """One seed's ring scan and quad run: its table row, spacings, band and VI, whether it misses a target
    (ROW_SEEDS alone) and whether either run needed a fallback for its operating point."""
    parts = [header, str(seed_cells(folder, cells, seed))]
    counted = seed in ROW_SEEDS
    code, vi, expected, reach_high, reach_low, read, scan_change = ring_run(folder, parts, corner, filter_values,
                                                                           seed, counted, first)
    missed = counted and not (reach_high and reach_low)
    spacing, period, ring, quad_change = quad_run(folder, parts, corner, filter_values, seed, code, vi,
                                                  expected=expected)
    reached = [int(reach_low), int(reach_high)] if counted else ["", ""]
    row = [seed, code, f"{vi:.5f}", f"{ring / 1e9:.4f}", f"{1e-9 / period:.4f}", *reached,
           *(f"{value * 1e12:.4f}" for value in spacing)]
    line = (f"seed {seed}: band {code}, VI {vi:.4f} V, ring {ring / 1e9:.4f} GHz, {len(read)} bands read, "
            "spacings " + " ".join(f"{value * 1e12:+.3f}" for value in spacing) + " ps")
    return row, line, spacing, (code, vi), missed, bool(scan_change or quad_change)


def on_workers(folder, seeds, task, workers=WORKERS):
    """task(worker folder, seed) for each seed, the seeds dealt in turn to the workers, each worker with its own
    folder and one seed at a time. The results come back in the seeds' order; the first error is raised."""
    lots = [seeds[index::workers] for index in range(workers)]
    folders = [folder / f"worker{index + 1}" for index in range(workers)]
    for place in folders:
        place.mkdir(parents=True, exist_ok=True)

    def work(index):
        return {seed: task(folders[index], seed) for seed in lots[index]}

    done = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for results in pool.map(work, range(workers)):
            done.update(results)
    return [done[seed] for seed in seeds]


def full_run(folder, header, cells, corner, filter_values, workers=WORKERS):
    """Every seed's band search and quad run: the band and VI chosen, the spacings, the seeds of ROW_SEEDS that
    miss a target and the seeds whose scan or quad run needed a fallback for its operating point. The row seeds
    run first. Each later seed's scan reads first the band that most row seeds chose, and searches only where that
    band misses the target with VI inside its range."""
    results = on_workers(folder, list(ROW_SEEDS),
                         lambda place, seed: seed_run(place, header, cells, corner, filter_values, seed), workers)
    first = shared_band({seed: result[3] for seed, result in zip(ROW_SEEDS, results)})
    later = [seed for seed in SEEDS if seed not in ROW_SEEDS]
    results += on_workers(folder, later,
                          lambda place, seed: seed_run(place, header, cells, corner, filter_values, seed, first),
                          workers)
    rows, spacings, chosen, misses, fallen_back = [], {}, {}, 0, []
    for seed, (row, line, spacing, choice, missed, fell_back) in zip([*ROW_SEEDS, *later], results):
        rows.append(row)
        print(line)
        spacings[seed], chosen[seed] = spacing, choice
        misses += missed
        if fell_back:
            fallen_back.append(seed)
    write_table(folder / "quad_seeds.csv", rows)
    return chosen, spacings, misses, fallen_back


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
        alone, stalled, fallen_back = {}, [], []
        for seed in SEEDS:
            if chosen[seed] is None:
                print(f"note: seed {seed} has no band, so its runs are left out of the split")
                stalled.append(seed)
                continue
            parts = [header, str(seed_cells(folder, cells, seed, blocks=[block], tag=f"_{block}"))]
            code, vi = chosen[seed]
            try:
                spacing, _, _, change = quad_run(folder, parts, corner, filter_values, seed, code, vi,
                                                 tag=f"_{block}")
                alone[seed] = spacing
                if change:
                    fallen_back.append(seed)
            except (BenchError, measure.MeasureError) as error:
                print(f"note: seed {seed} with {block} mismatch alone: {error}")
                stalled.append(seed)
        kept = [seed for seed in SEEDS if seed in alone]
        worst, name, each, mean, sigma = spread_figure(alone, kept)
        print(f"err3s_{block}_ps = {worst * 1e12:.3f}")
        print(f"sigma3_{block}_ps = {3 * sigma.max() * 1e12:.3f}")
        print(f"op_fallback_{block}_seeds = {len(fallen_back)}")
        rows.append([block, f"{worst * 1e12:.3f}", name, *(f"{value * 1e12:.3f}" for value in 3 * sigma),
                     *(f"{value * 1e12:.3f}" for value in mean), len(kept), " ".join(map(str, stalled))])
        with open(folder / "quad_split.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(SPLIT_FIELDS)
            writer.writerows(rows)


def report(spacings, seeds):
    worst, name, each, mean, sigma = spread_figure(spacings, seeds)
    for index, spacing in enumerate(SPACINGS):
        print(f"seeds {seeds[0]} to {seeds[-1]}, spacing {spacing}: mean {mean[index] * 1e12:+.3f} ps, sigma "
              f"{sigma[index] * 1e12:.3f} ps, |mean| + 3 sigma {each[index] * 1e12:.3f} ps")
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
        chosen, spacings, misses, fallen_back = full_run(folder, header, cells, corner, filter_values)
        print(f"err3s_ps = {report(spacings, ROW_SEEDS) * 1e12:.3f}")
        print(f"err3s_100_ps = {report(spacings, SEEDS) * 1e12:.3f}")
        print(f"band_reach_fail = {misses}")
        if fallen_back:
            print(f"note: seeds {', '.join(map(str, fallen_back))} needed a fallback for an operating point")
        print(f"op_fallback_seeds = {len(fallen_back)}")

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


def merged_split(paths):
    """One mode's figures from the quad_split.csv of each of its runs. The runs may split the blocks between them,
    but no block may come from two runs."""
    merged = dict.fromkeys(BLOCKS)
    for path in paths:
        for block, figures in read_split(path).items():
            if figures is None:
                continue
            if merged[block] is not None:
                raise BenchError(f"{path} gives the {block} block again")
            merged[block] = figures
    return merged


def split_table(runs, command):
    """The split document from each mode's quad_split.csv files (mode to a list of (path, run description)), or
    one (path, run description) for a mode run once."""
    lines = [f".. Generated by {command} from the quad bench's split runs. Do not edit.",
             "", "Quadrature split by block", "=========================", "",
             "The quad bench was run with threshold mismatch on one block at a time over its 100 seeds, each seed at "
             "the band and VI that its own ring scan and the band search give. Each block's worst spacing figure "
             "(abs(mean) + 3 sigma over the seeds) "
             "and the worst spacing's own 3 sigma are given against that block's share of the 1.6 ps that the "
             "arkquadpll architecture (section 5) leaves for the spacing's own 3 sigma. The figures come from "
             "schematic runs at ss.", ""]
    for number, (mode, parts) in enumerate(sorted(runs.items()), start=1):
        if isinstance(parts, tuple):
            parts = [parts]
        figures = merged_split([path for path, _ in parts])
        run = " and ".join(run for _, run in parts)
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
    """A mode named more than once takes its blocks from each of its runs."""
    target, *pairs = arguments
    runs = {}
    for pair in pairs:
        mode, _, rest = pair.partition("=")
        path, _, run = rest.partition(":")
        if mode not in MODES or not path:
            raise BenchError(f"'{pair}' is not MODE=CSV:RUN with MODE cc or fallback")
        runs.setdefault(mode, []).append((path, run or path))
    if not runs:
        raise BenchError("no split run given")
    Path(target).write_text(split_table(runs, "python -m benches.quad --table") + "\n")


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

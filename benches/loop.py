# ------------------------------------------------------------------------------------------------------------
# loop.py  Whole transistor loop: preset, lock run and figures
# ------------------------------------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4.8e9
TREF = 1 / 300e6
HOLD_CYCLES = 20
RUN_CYCLES = 30
TIME_STEP = "2p"
START_ERROR = 50e-12
PRESET_STEPS = 5
# the divider reset release in benches/loop.sp (trst)
RESET_RELEASE = 1.5e-9
PRESET_PPM = 100
RING_NODES = ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"]

FATAL = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|doAnalyses: .*")


class BenchError(Exception):
    pass


def simulate(folder, name, body):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}{', ' + found[0].strip() if found else ''}); see {log}")
    return text


def values(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    try:
        return [float(value) for value in found]
    except ValueError:
        raise BenchError(f"{name} has a value that is not a number") from None


def deck(title, parts, body, params, control, extra=()):
    lines = [f"* {title}", *(f".include {part}" for part in parts), Path(body).read_text()]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += list(extra)
    # Batch ngspice runs the last analysis again after the control block unless told to quit.
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# preset: band code and VI from the ring at this corner

def ring_runs(folder, name, parts, half, points):
    """Ring frequency and VMID for each (code, VI offset from VMID), in one ngspice run."""
    control = ["set wr_singlescale"]
    for code, offset in points:
        control += [f"alterparam code={code}", f"alterparam dvi={offset:.6f}", "reset", f"tran 1p 7n 0 {TIME_STEP}", "let t1 = 0", "let t2 = 0",
                    f"meas tran t1 when v(ckp)={half} rise=6", f"meas tran t2 when v(ckp)={half} rise=14",
                    "meas tran vmid_v avg v(vmid) from=2n to=7n", "echo ring_point = $&t1 $&t2 $&vmid_v",
                    *(f"meas tran ring_{node} find v(xvco.{node}) at=6.9n" for node in RING_NODES),
                    "echo ring_state = " + " ".join(f"$&ring_{node}" for node in RING_NODES)]
    text = simulate(folder, name, deck(name, parts, ROOT / "benches/preset.sp", {}, control))
    found = re.findall(r"(?m)^ring_point = (\S+) (\S+) (\S+)", text)
    states = re.findall(r"(?m)^ring_state = (.*)$", text)
    if len(found) != len(points) or len(states) != len(points):
        raise BenchError(f"{name} gave {len(found)} ring frequencies for {len(points)} runs")
    try:
        return [(8 / (float(last) - float(first)), float(vmid), [float(volts) for volts in state.split()])
                for (first, last, vmid), state in zip(found, states)]
    except (ValueError, ZeroDivisionError):
        raise BenchError(f"{name} gave a ring period that is not a number") from None


def preset(folder, parts, half):
    """The band nearest the target at VMID, then VI by secant steps until the ring is within PRESET_PPM of it."""
    bands = [frequency for frequency, _, _ in ring_runs(folder, "preset_bands", parts, half, [(code, 0) for code in range(16)])]
    code = min(range(16), key=lambda one: abs(bands[one] - TARGET_HZ))
    points = [(0.0, bands[code])]
    offset = -0.03 if bands[code] > TARGET_HZ else 0.03
    for step in range(PRESET_STEPS):
        (frequency, vmid, state), = ring_runs(folder, f"preset_vi{step}", parts, half, [(code, offset)])
        points.append((offset, frequency))
        if abs(frequency / TARGET_HZ - 1) * 1e6 <= PRESET_PPM:
            return code, offset, vmid, bands, state
        (low, f_low), (high, f_high) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f_high == f_low:
            break
        offset = low + (TARGET_HZ - f_low) * (high - low) / (f_high - f_low)
        if not -0.25 < offset < 0.25:
            raise BenchError(f"band {code} can't reach {TARGET_HZ / 1e9} GHz with VI inside its range")
    raise BenchError(f"VI did not converge in band {code}: {points}")


def reference(edges, vdd, edge=25e-12):
    """The reference source: a rising edge at each time given, falling halfway to the next."""
    points = [(0.0, 0.0)]
    falls = [(rise + later) / 2 for rise, later in zip(edges, edges[1:] + [edges[-1] + TREF])]
    for rise, fall in zip(edges, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "Vref refsrc 0 PWL(" + " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points) + ")"


def first_edges(folder, name, parts, code, start, edges, stop, vdd):
    """Feedback rising edges of a short run of the loop deck, with the reference edges given so far."""
    control = ["set wr_singlescale", f"tran 1p {stop:.4e} 0 {TIME_STEP}", f"wrdata {name}.txt v(fb) v(xpll.ckp)"]
    source = reference(edges, vdd) if edges else "Vref refsrc 0 0"
    simulate(folder, name, deck(name, parts, ROOT / "benches/loop.sp", {"code": code}, control, start + [source]))
    wave = measure.read_wrdata(folder / f"{name}.txt", 2)
    ring = measure.rising_edges(wave[:, 0], wave[:, 2], vdd / 2)
    if ring.size < 4 or not 0.5 < 1 / np.median(np.diff(ring)) / TARGET_HZ < 1.5:
        raise BenchError(f"the ring does not run near {TARGET_HZ / 1e9} GHz in {name}")
    return measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parts = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    top = str(ROOT / "spice/arkquadpll.sp")
    vdd = float(os.environ["SIGNOFF_VDD"])

    code, offset, vmid, bands, state = preset(folder, parts, vdd / 2)
    vi0 = vmid + offset
    print(f"preset: band {code}, VI {vi0:.4f} V (VMID {vmid:.4f} V + {offset * 1e3:.1f} mV), band {code} at VMID "
          f"{bands[code] / 1e9:.4f} GHz")

    # The divider's reset can make one feedback edge, and the first count after its release makes the next. The
    # reference follows each of them by the start error, so the detector starts clear, then runs at its own period.
    # The detector starts idle and VP at VMID. Left to the operating point, a flip-flop can sit with UP or DN on,
    # which rails VP and pulls VMID by 10 mV, and VMID takes 20 ns to come back.
    start = [f".ic v(xpll.vi)={vi0:.6f} v(xpll.vmid)={vmid:.6f} v(xpll.vp)={vmid:.6f}",
             f".ic v(xpll.xpfd.au)={vdd} v(xpll.xpfd.bu)={vdd} v(xpll.xpfd.ad)={vdd} v(xpll.xpfd.bd)={vdd}",
             ".ic " + " ".join(f"v(xpll.xvco.{node})={volts:.5f}" for node, volts in zip(RING_NODES, state))]
    early = first_edges(folder, "probe_reset", parts + [top], code, start, [], RESET_RELEASE - 0.1e-9, vdd)
    if early.size > 1:
        raise BenchError(f"the divider's reset gave {early.size} feedback edges before its release, not one or none")
    edges = [edge + START_ERROR for edge in early]
    counted = first_edges(folder, "probe_count", parts + [top], code, start, edges, RESET_RELEASE + 1.5 * TREF, vdd)
    counted = counted[counted > RESET_RELEASE]
    if counted.size == 0:
        raise BenchError("the divider's first count after its reset gave no feedback edge")
    edges.append(counted[0] + START_ERROR)
    stop = edges[-1] + RUN_CYCLES * TREF + TREF / 2
    while edges[-1] + TREF < stop:
        edges.append(edges[-1] + TREF)
    window = (stop - TREF / 2 - HOLD_CYCLES * TREF, stop - TREF / 2)

    control = ["set wr_singlescale", f"tran 1p {stop:.6e} 0 {TIME_STEP}",
               f"meas tran ivdd avg i(vdd) from={window[0]:.6e} to={window[1]:.6e}",
               "echo supply_current = $&ivdd",
               "wrdata edges.txt v(ref) v(fb)"]
    text = simulate(folder, "lock", deck("loop lock", parts + [top], ROOT / "benches/loop.sp",
                                         {"code": code}, control, start + [reference(edges, vdd)]))

    wave = measure.read_wrdata(folder / "edges.txt", 2)
    ref_edges = measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2)
    fb_edges = measure.rising_edges(wave[:, 0], wave[:, 2], vdd / 2)
    figures = measure.lock_figures(ref_edges, fb_edges, TREF, HOLD_CYCLES)
    current = values(text, "supply_current")
    if len(current) != 1:
        raise BenchError("the run gave no supply current")
    np.savetxt(folder / "errors.csv", np.column_stack([ref_edges - ref_edges[0], figures["errors"]]),
               delimiter=",", header="time_s,edge_error_s", comments="")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"hold_err_ps = {figures['hold_err'] * 1e12:.3f}")
    print(f"power_mw = {-current[0] * vdd * 1e3:.4f}")
    print(f"settle_ns = {figures['settle'] * 1e9:.2f}")
    print(f"first_err_ps = {figures['first_err'] * 1e12:.2f}")
    print(f"preset_code = {code}")
    print(f"preset_vi_v = {vi0:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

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
RUN_CYCLES = 90
TIME_STEP = "2p"
START_ERROR = 50e-12
PRESET_STEPS = 5
PRESET_PPM = 300
# The ring is started off its metastable point by one node's initial voltage.
KICK = ".ic v({prefix}xvco.ringp1)=0"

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
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# preset: band code and VI from the ring at this corner

def ring_runs(folder, name, parts, half, points):
    """Ring frequency and VMID for each (code, VI offset from VMID), in one ngspice run."""
    control = ["set wr_singlescale"]
    for code, offset in points:
        control += [f"alterparam code={code}", f"alterparam dvi={offset:.6f}", "reset", f"tran 1p 6n 0 {TIME_STEP}",
                    f"meas tran t1 when v(ckp)={half} rise=8", f"meas tran t2 when v(ckp)={half} rise=24",
                    "meas tran vmid_v avg v(vmid) from=2n to=6n", "echo ring_point = $&t1 $&t2 $&vmid_v"]
    text = simulate(folder, name, deck(name, parts, ROOT / "benches/preset.sp", {}, control, [KICK.format(prefix="")]))
    found = re.findall(r"(?m)^ring_point = (\S+) (\S+) (\S+)", text)
    if len(found) != len(points):
        raise BenchError(f"{name} gave {len(found)} ring frequencies for {len(points)} runs")
    try:
        return [(16 / (float(last) - float(first)), float(vmid)) for first, last, vmid in found]
    except (ValueError, ZeroDivisionError):
        raise BenchError(f"{name} gave a ring period that is not a number") from None


def preset(folder, parts, half):
    """The band nearest the target at VMID, then VI by secant steps until the ring is within PRESET_PPM of it."""
    bands = [frequency for frequency, _ in ring_runs(folder, "preset_bands", parts, half, [(code, 0) for code in range(16)])]
    code = min(range(16), key=lambda one: abs(bands[one] - TARGET_HZ))
    points = [(0.0, bands[code])]
    offset = -0.03 if bands[code] > TARGET_HZ else 0.03
    for step in range(PRESET_STEPS):
        (frequency, vmid), = ring_runs(folder, f"preset_vi{step}", parts, half, [(code, offset)])
        points.append((offset, frequency))
        if abs(frequency / TARGET_HZ - 1) * 1e6 <= PRESET_PPM:
            return code, offset, vmid, bands
        (low, f_low), (high, f_high) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f_high == f_low:
            break
        offset = low + (TARGET_HZ - f_low) * (high - low) / (f_high - f_low)
        if not -0.25 < offset < 0.25:
            raise BenchError(f"band {code} can't reach {TARGET_HZ / 1e9} GHz with VI inside its range")
    raise BenchError(f"VI did not converge in band {code}: {points}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parts = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    top = str(ROOT / "spice/arkquadpll.sp")
    vdd = float(os.environ["SIGNOFF_VDD"])

    code, offset, vmid, bands = preset(folder, parts, vdd / 2)
    vi0 = vmid + offset
    print(f"preset: band {code}, VI {vi0:.4f} V (VMID {vmid:.4f} V + {offset * 1e3:.1f} mV), band {code} at VMID "
          f"{bands[code] / 1e9:.4f} GHz")

    # first feedback edge, with the reference held back
    start = [KICK.format(prefix="xpll."), f".ic v(xpll.vi)={vi0:.6f}"]
    probe = ["set wr_singlescale", f"tran 1p 6n 0 {TIME_STEP}", "wrdata probe.txt v(fb)"]
    simulate(folder, "probe", deck("loop probe", parts + [top], ROOT / "benches/loop.sp",
                                   {"code": code, "tref0": "1"}, probe, start))
    wave = measure.read_wrdata(folder / "probe.txt", 1)
    first = measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2)
    if first.size == 0:
        raise BenchError("the divider gave no feedback edge in the first 6 ns")
    tref0 = first[0] + START_ERROR
    stop = tref0 + RUN_CYCLES * TREF + TREF / 2
    window = (stop - TREF / 2 - HOLD_CYCLES * TREF, stop - TREF / 2)

    control = ["set wr_singlescale", f"tran 1p {stop:.6e} 0 {TIME_STEP}",
               f"meas tran ivdd avg i(vdd) from={window[0]:.6e} to={window[1]:.6e}",
               "echo supply_current = $&ivdd",
               "wrdata edges.txt v(ref) v(fb)"]
    text = simulate(folder, "lock", deck("loop lock", parts + [top], ROOT / "benches/loop.sp",
                                         {"code": code, "tref0": f"{tref0:.6e}"}, control, start))

    wave = measure.read_wrdata(folder / "edges.txt", 2)
    reference = measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2)
    feedback = measure.rising_edges(wave[:, 0], wave[:, 2], vdd / 2)
    figures = measure.lock_figures(reference, feedback, TREF, HOLD_CYCLES)
    current = values(text, "supply_current")
    if len(current) != 1:
        raise BenchError("the run gave no supply current")
    np.savetxt(folder / "errors.csv", np.column_stack([reference - reference[0], figures["errors"]]),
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

# ------------------------------------------------------------------------------------------------------------
# kick.py  Open-loop phase kick against the model's loop gains
# ------------------------------------------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure
from benches.spice import BenchError, preset_lines, simulate

ROOT    = Path(__file__).resolve().parent.parent
CELLS   = ["bias", "pfd", "pump", "filter", "vco", "div2", "cml2cmos"]
TREF    = 1 / 300e6
FIRST   = 5e-9
KICK    = 3
CYCLES  = 16
EDGE    = 25e-12
CORNERS = {"tt": ("TT", 0.700, 25, 1.0), "ss": ("SS", 0.665, 125, 1.2), "ff": ("FF", 0.735, -40, 0.8)}


def corner_files(folder, corner):
    """The corner's header and an ngspice start-up file, as signoff writes them for its own runs."""
    if corner not in CORNERS:
        raise BenchError(f"corner must be one of {', '.join(CORNERS)}, not {corner!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    process, vdd, temp, scale = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner}", f".include {root}/asap7/models/ngspice/7nm_{process}.pm",
                                 ".option seed=1 method=trap", f".temp {temp}", f".param vdd={vdd}",
                                 f".param rscale={scale}", f".param cscale={scale}", ".param cwire=1.5e-16", ""]))
    start = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                       f"osdi {root}/asap7/models/osdi/bsimcmg.osdi", ""])
    return header, vdd, start


# ------------------------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------------------------

def clock(name, node, edges, vdd, stop):
    """A clock source rising at each edge given and falling halfway to the next."""
    points = [(0.0, 0.0)]
    falls = [(rise + later) / 2 for rise, later in zip(edges, edges[1:] + [edges[-1] + TREF])]
    for rise, fall in zip(edges, falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points) + ")"


def kick_deck(header, code, vi, vmid, vdd, delay, step, edges=True):
    """REF late by delay at cycle KICK only, FB from a source on the nominal period."""
    stop = FIRST + (CYCLES + 0.5) * TREF
    feedback = [FIRST + k * TREF for k in range(CYCLES + 1)]
    reference = [edge + (delay if k == KICK else 0.0) for k, edge in enumerate(feedback)]
    text = [f"* kick {delay * 1e12:+.0f} ps", f".include {header}"]
    text += [f".include {ROOT / 'spice' / cell}.sp" for cell in CELLS]
    text += [(ROOT / "benches/kick.sp").read_text(), f".param code={code}",
             f".ic v(vi)={vi:.6f} v(vmid)={vmid:.6f} v(vp)={vmid:.6f}",
             f".ic v(xpfd.au)=0 v(xpfd.bu)={vdd} v(xpfd.ad)=0 v(xpfd.bd)={vdd}", *preset_lines(vdd),
             *([clock("Vref", "refsrc", reference, vdd, stop), clock("Vfb", "fbsrc", feedback, vdd, stop)]
               if edges else ["Vref refsrc 0 0", "Vfb fbsrc 0 0"]),
             ".control", "set wr_singlescale", f"tran 1p {stop:.6e} 0 {step}",
             "wrdata kick.txt v(ckp) v(ckn) v(vp) v(vmid) v(vi) i(vmp) i(vmi) v(up) v(dn)",
             "quit", ".endc", ".end", ""]
    return "\n".join(text)


def run(folder, header, start, code, vi, vmid, vdd, delay, step, reuse=False, edges=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start)
    if reuse and (folder / "kick.txt").exists():
        return measure.read_wrdata(folder / "kick.txt", 9)
    simulate(folder, "kick", kick_deck(header, code, vi, vmid, vdd, delay, step, edges))
    return measure.read_wrdata(folder / "kick.txt", 9)


# ------------------------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------------------------

def integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]))


def response(base, kicked):
    """Ring edge shift (kicked less base) at the last ring edge before each FB edge from the kick on.

    A positive shift is a later ring edge, the correction that a late reference (DN pulse) asks for.
    """
    edges = [measure.rising_edges(wave[:, 0], wave[:, 1] - wave[:, 2], 0.0) for wave in (base, kicked)]
    count = min(edge.size for edge in edges)
    base_edges, kick_edges = edges[0][:count], edges[1][:count]
    shifts = []
    for k in range(KICK, CYCLES + 1):
        when = FIRST + k * TREF
        index = int(np.searchsorted(base_edges, when)) - 1
        shifts.append(kick_edges[index] - base_edges[index])
    return np.array(shifts)


def kick_parts(base, kicked):
    """Charges and voltage-time areas of the kick, less the base run's, from the kick's FB edge to the run's end.

    Columns after time: CKP, CKN, VP, VMID, VI, P pump current, I pump current, UP, DN.
    """
    time = base[:, 0]
    start = FIRST + KICK * TREF - 0.2e-9
    grid = np.linspace(start, time[-1], 200001)
    pulse_end = int(np.searchsorted(grid, FIRST + KICK * TREF + 0.5e-9))

    def extra(column):
        return np.interp(grid, kicked[:, 0], kicked[:, column]) - np.interp(grid, time, base[:, column])

    def area(values, end=None):
        return float(np.trapezoid(values[:end], grid[:end]))

    vmid = extra(4)
    return {
        "q_p_pulse_c": area(extra(6), pulse_end), "q_i_pulse_c": area(extra(7), pulse_end),
        "q_p_c": area(extra(6)), "q_i_c": area(extra(7)),
        "vp_area_vs": area(extra(3) - vmid), "vmid_area_vs": area(vmid), "vi_area_vs": area(extra(5)),
        "vi_end_v": float(extra(5)[-1]), "vmid_peak_v": float(vmid[np.argmax(np.abs(vmid))]),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vi", type=float, required=True)
    parser.add_argument("--vmid", type=float, required=True)
    parser.add_argument("--step", default="3p")
    parser.add_argument("--delays", default="20,50,100,-20,-50,-100")
    parser.add_argument("--out", default="build/dev/kick")
    parser.add_argument("--reuse", action="store_true")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--idle", action="store_true", help="also run with no REF or FB edge at all")
    args = parser.parse_args()
    out = ROOT / args.out / args.corner
    header, vdd, start = corner_files(out, args.corner)
    delays = sorted({0.0} | {float(text) * 1e-12 for text in args.delays.split(",")})
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {delay: pool.submit(run, out / f"d{delay * 1e12:+.0f}", header, start, args.code, args.vi, args.vmid,
                                   vdd, delay, args.step, args.reuse) for delay in delays}
        idle = pool.submit(run, out / "idle", header, start, args.code, args.vi, args.vmid, vdd, 0.0, args.step,
                           args.reuse, False) if args.idle else None
        waves = {delay: job.result() for delay, job in jobs.items()}
        if idle:
            idle.result()
    base = waves[0.0]
    results = {}
    for delay in delays:
        if delay == 0.0:
            continue
        shifts = response(base, waves[delay])
        results[f"{delay * 1e12:+.0f}"] = {"shift_s": shifts.tolist(), **kick_parts(base, waves[delay])}
        print(f"delay {delay * 1e12:+5.0f} ps: shift/delay " + " ".join(f"{s / delay:+.3f}" for s in shifts))
    time = base[:, 0]

    # zero-error charge per cycle from the base run
    cycles = []
    for k in range(1, CYCLES):
        a, b = FIRST + k * TREF - 0.2e-9, FIRST + (k + 1) * TREF - 0.2e-9
        cycles.append((integral(time, base[:, 6], a, b), integral(time, base[:, 7], a, b)))
    results["base_cycle_charge_c"] = cycles
    results["base_vi_v"] = [float(np.interp(FIRST + k * TREF, time, base[:, 5])) for k in range(CYCLES + 1)]
    results["base_vmid_v"] = [float(np.interp(FIRST + k * TREF, time, base[:, 4])) for k in range(CYCLES + 1)]
    (out / "kick.json").write_text(json.dumps(results, indent=1))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"kick bench failed: {error}", file=sys.stderr)
        sys.exit(1)

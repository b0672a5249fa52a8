# ------------------------------------------------------------------------------------------------------------
# loop.py  Whole transistor loop: preset, lock run and figures
# ------------------------------------------------------------------------------------------------------------
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches import model as model_bench
from benches.spice import BenchError, preset_lines, simulate
from model import loop as model_loop
from model.ring import Ring

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ     = 4.8e9
TREF          = 1 / 300e6
RATIO         = 8
HOLD_CYCLES   = 20
# At ff the integral path is still taking up the start at cycle 40, with VI rising 0.01 mV a cycle, so the
# run lasts 50 cycles to settle before its last 20.
RUN_CYCLES    = 50
FIRST_CYCLES  = 10
# The preset decks run on KLU with gear integration at 2 ps. At 3 ps the preset deck at tt (band 7) stopped with
# "Timestep too small" at the ring's first CKP edge, 0.113 ns in, on KLU and on the default solver alike, and so
# did ff, with gear as well. Convergence check at each corner's band and VI over 32 periods, against the default
# solver with the trapezoidal rule at 1 ps: -0.033 % at tt, -0.067 % at ss, -0.014 % at ff.
PRESET_STEP   = "2p"
# The probes and the lock run take KLU and the trapezoidal rule at 1 ps, the check's own step. On the fixed 2 ps
# step the lock run stopped at a reference edge with either method, and the charge tolerance that carried it
# through moved the lock's start by up to 6.9 ps (design failure notes, 36.4, 36.6 and 41). A bench whose loop
# deck still stops is run again from its preset with gear at 2 ps, and says so.
METHODS       = ("trap", "gear")
STEPS         = {"trap": "1p", "gear": "2p"}
method        = [METHODS[0]]
START_ERROR   = 50e-12
PRESET_STEPS  = 5
PRESET_PPM    = 100
# At ff and a 3 ps step, eight-period readings of one preset deck scatter by about 150 ppm from window to window
# (2 ps: about 30 ppm), more than PRESET_PPM, so the secant on VI wandered. The band search reads eight periods
# and the VI steps read 32, which halves the scatter.
BAND_PERIODS  = 8
VI_PERIODS    = 32
RESET_RELEASE = 5e-9
OFFSET_WINDOW = 1.5e-9
RING_START    = 3e-9
LOOP_TRIMS    = 2

# supply step, outside CI
SUPPLY_STEP   = 0.035
SUPPLY_EDGE   = 100e-12
SUPPLY_AFTER  = 0.3e-9
STEP_BEFORE   = 10
STEP_AFTER    = 32
QUIET_START   = 0.6e-9
QUIET_END     = 0.05e-9
OLD_VP_CLAMP  = 0.1


# ------------------------------------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------------------------------------

def values(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    try:
        return [float(value) for value in found]
    except ValueError:
        raise BenchError(f"{name} has a value that is not a number") from None


def deck(title, parts, body, params, control, extra=(), integration=True):
    text = Path(body).read_text()
    if integration:
        if f"method={METHODS[0]}" not in text:
            raise BenchError(f"{Path(body).name} does not set method={METHODS[0]}, so its integration can't be "
                             f"changed")
        text = text.replace(f"method={METHODS[0]}", f"method={method[0]}")
    lines = [f"* {title}", *(f".include {part}" for part in parts), text]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += list(extra)
    # Batch ngspice runs the last analysis again after the control block unless told to quit.
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------------------
# Preset: band code and VI from the ring at this corner
# ------------------------------------------------------------------------------------------------------------

def ring_stop(periods):
    """End of a preset run that reads the given number of ring periods from RING_START, with room for a ring
    running 15 % under the target."""
    return max(7e-9, RING_START + 1.15 * periods / TARGET_HZ + 0.3e-9)


def ring_runs(folder, name, parts, half, points, periods=BAND_PERIODS):
    """Ring frequency over the given number of periods from RING_START, and VMID, for each (code, VI offset from
    VMID) or (code, VI offset, supply), in one ngspice run."""
    stop = ring_stop(periods)
    supplies = {supply[0] for _, _, *supply in points if supply}
    if len(supplies) > 1:
        raise BenchError(f"{name} mixes supplies in one run, but its preset takes one")
    vdd = supplies.pop() if supplies else 2 * half
    control = ["set wr_singlescale"]
    for code, offset, *supply in points:
        control += [f"alterparam vdd={value:.5f}" for value in supply]
        control += [f"alterparam code={code}", f"alterparam dvi={offset:.6f}", "reset",
                    f"tran 1p {stop:.4e} 0 {PRESET_STEP}",
                    "let t1 = 0", "let t2 = 0",
                    f"meas tran t1 when v(ckp)={half} rise=1 td={RING_START:.3e}",
                    f"meas tran t2 when v(ckp)={half} rise={periods + 1} td={RING_START:.3e}",
                    f"meas tran vmid_v avg v(vmid) from=2n to={stop:.4e}", "echo ring_point = $&t1 $&t2 $&vmid_v"]
    text = simulate(folder, name, deck(name, parts, ROOT / "benches/preset.sp", {}, control, preset_lines(vdd),
                                      integration=False))
    found = re.findall(r"(?m)^ring_point = (\S+) (\S+) (\S+)", text)
    if len(found) != len(points):
        raise BenchError(f"{name} gave {len(found)} ring frequencies for {len(points)} runs")
    try:
        return [(periods / (float(last) - float(first)), float(vmid)) for first, last, vmid in found]
    except (ValueError, ZeroDivisionError):
        raise BenchError(f"{name} gave a ring period that is not a number") from None


def nearest_band(folder, parts, half):
    """The band nearest the target at VMID, by a binary search on the codes and a look at the lower neighbour."""
    bands = {}

    def frequency(code):
        if code not in bands:
            (bands[code], _), = ring_runs(folder, f"preset_band{code}", parts, half, [(code, 0)])
        return bands[code]

    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) < TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    if low > 0 and abs(frequency(low - 1) - TARGET_HZ) < abs(frequency(low) - TARGET_HZ):
        low -= 1
    return low, bands


def preset(folder, parts, half):
    """The band nearest the target at VMID, then VI by secant steps until the ring is within PRESET_PPM of it."""
    code, bands = nearest_band(folder, parts, half)
    points = [(0.0, bands[code])]
    offset = -0.03 if bands[code] > TARGET_HZ else 0.03
    for step in range(PRESET_STEPS):
        (frequency, vmid), = ring_runs(folder, f"preset_vi{step}", parts, half, [(code, offset)],
                                         VI_PERIODS)
        points.append((offset, frequency))
        (low, f_low), (high, f_high) = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f_high == f_low:
            break
        slope = (f_high - f_low) / (high - low)
        if abs(frequency / TARGET_HZ - 1) * 1e6 <= PRESET_PPM:
            return code, offset, vmid, slope
        offset = low + (TARGET_HZ - f_low) * (high - low) / (f_high - f_low)
        if not -0.25 < offset < 0.25:
            raise BenchError(f"band {code} can't reach {TARGET_HZ / 1e9} GHz with VI inside its range")
    raise BenchError(f"VI did not converge in band {code}: {points}")


# ------------------------------------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------------------------------------

def reference(edges, vdd, edge=25e-12):
    """The reference source: a rising edge at each time given, falling halfway to the next."""
    points = [(0.0, 0.0)]
    falls = [(rise + later) / 2 for rise, later in zip(edges, edges[1:] + [edges[-1] + TREF])]
    for rise, fall in zip(edges, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "Vref refsrc 0 PWL(" + " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points) + ")"


def first_edges(folder, name, parts, params, start, edges, stop, vdd):
    """Feedback and ring rising edges of a short run of the loop deck, with the reference edges given so far,
    and the run's time points with VP - VMID."""
    control = ["set wr_singlescale", f"tran 1p {stop:.4e} 0 {STEPS[method[0]]}",
               f"wrdata {name}.txt v(fb) v(xpll.ckp) v(xpll.vp)-v(xpll.vmid)"]
    source = reference(edges, vdd) if edges else "Vref refsrc 0 0"
    simulate(folder, name, deck(name, parts, ROOT / "benches/loop.sp", params, control, start + [source]))
    wave = measure.read_wrdata(folder / f"{name}.txt", 3)
    ring = measure.rising_edges(wave[:, 0], wave[:, 2], vdd / 2)
    late = ring[ring > stop / 2]
    if late.size < 4 or not 0.5 < 1 / np.median(np.diff(late)) / TARGET_HZ < 1.5:
        raise BenchError(f"the ring does not run near {TARGET_HZ / 1e9} GHz in {name}")
    return measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2), ring, wave[:, [0, 3]]


class ResetMoved(BenchError):
    pass


def reset_edges(folder, name, parts, params, start, vdd):
    """Feedback edges that the divider's reset makes before its release: one or none."""
    early, _, _ = first_edges(folder, name, parts, params, start, [], RESET_RELEASE - 0.1e-9, vdd)
    if early.size > 1:
        raise BenchError(f"the divider's reset gave {early.size} feedback edges before its release, not one or none")
    if early.size and early[0] > RESET_RELEASE - OFFSET_WINDOW - TREF / 2:
        raise BenchError(f"the reset's feedback edge at {early[0] * 1e9:.3f} ns leaves VP no time to settle")
    return early


def count_edges(folder, name, parts, params, start, early, vdd, kvco_p, start_error=START_ERROR):
    """Reference edges for the reset's edge and the first count, the ring's offset at the end of the hold with VP
    at VMID, and the mean of VP - VMID over that window.

    The reference edge that follows the reset's feedback edge gives a DN pulse, and VP is still recovering from
    it during the window, so the ring's offset is taken back to VP at VMID through kvco_p (Hz/V).
    """
    edges = [edge + start_error for edge in early]
    feedback, ring, vp = first_edges(folder, name, parts, params, start, edges, RESET_RELEASE + 1.5 * TREF, vdd)
    held = feedback[feedback < RESET_RELEASE]
    if held.size != early.size or np.any(np.abs(held - early) > 10e-12):
        raise ResetMoved(f"the reset's feedback edges moved in {name}: {held} against {early}")
    counted = feedback[feedback > RESET_RELEASE]
    if counted.size == 0:
        raise BenchError("the divider's first count after its reset gave no feedback edge")
    edges.append(counted[0] + start_error)
    window = (RESET_RELEASE - OFFSET_WINDOW, RESET_RELEASE)
    vp_mean = measure.window_mean(vp[:, 0], vp[:, 1], *window)
    offset = measure.frequency_offset(ring, TARGET_HZ, *window) - kvco_p * vp_mean / TARGET_HZ
    return edges, offset, vp_mean


def loop_start(vi, vmid, vdd):
    """Initial conditions of the loop deck: VI, VMID and VP, the phase detector's first stages cleared, and the
    ring, div2 and the ring's latch detector off their symmetric points (architecture, section 2, rule 7)."""
    # Left to the operating point, a detector flip-flop can sit with UP or DN on, which rails VP and pulls VMID by
    # 10 mV for 20 ns. Both first stages therefore start cleared, as after a reset, since FB can sit high at the
    # operating point and a set first stage would then turn DN on.
    return [f".ic v(xpll.vi)={vi:.6f} v(xpll.vmid)={vmid:.6f} v(xpll.vp)={vmid:.6f}",
            f".ic v(xpll.xpfd.au)=0 v(xpll.xpfd.bu)={vdd} v(xpll.xpfd.ad)=0 v(xpll.xpfd.bd)={vdd}",
            *preset_lines(vdd, vco="xpll.xvco", qp="xpll.qp", qn="xpll.qn", ip="xpll.ip", in_="xpll.in")]


# ------------------------------------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------------------------------------

def compare(params, code, run_errors, offset):
    """The model's edge errors from the run's own start and ring offset, and their largest difference in % of 50 ps."""
    run_errors = np.asarray(run_errors, float)
    try:
        modelled = np.asarray(model_loop.step_errors(params, code, RATIO, float(run_errors[0]), offset,
                                                     run_errors.size), float)
    except (ValueError, ArithmeticError) as error:
        raise BenchError(f"the model can't run the step: {error}") from None
    return modelled, measure.step_error_pct(run_errors, modelled, START_ERROR)


def block_params(folder, parts, code):
    """The model's parameters for the step from this corner's block benches, in the clock-controlled mode: the
    ring in the preset band alone, the pumps, the detector and the filter."""
    try:
        return model_bench.measure_blocks(folder / "model", parts, dict(os.environ, SIGNOFF_CCM="1"), [code])
    except (BenchError, ValueError, ArithmeticError, OSError) as error:
        raise BenchError(f"the block measurements for the model failed: {error}") from None


# ------------------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------------------

def preset_blocks(folder, parts, vdd):
    """Preset band and VI, and the model's block parameters in that band. Their decks run on gear at the preset
    step whatever the loop deck's method, so a rerun with the next method takes them as they are."""
    code, offset, vmid, slope = preset(folder, parts, vdd / 2)
    print(f"preset: band {code}, VI {vmid + offset:.4f} V (VMID {vmid:.4f} V + {offset * 1e3:.1f} mV), "
          f"{slope / 1e9:.2f} GHz/V")
    return {"code": code, "offset": offset, "vmid": vmid, "slope": slope,
            "blocks": block_params(folder, parts, code)}


def settle_start(folder, parts, top, vdd, fixed, start_error=START_ERROR):
    """The loop deck's reference edges for the reset's feedback edge and the first count, with VI trimmed on the
    loop deck, from the preset and block parameters of preset_blocks. Returns them as a dictionary."""
    code, vmid, slope, blocks = fixed["code"], fixed["vmid"], fixed["slope"], fixed["blocks"]
    vi0 = vmid + fixed["offset"]
    params = {"code": code, "trst": f"{RESET_RELEASE:.4e}"}
    ring_table = Ring(blocks)

    # The ring starts by itself while the divide-by-7/8 is held in reset. The reset can make one feedback edge,
    # and the first count after its release makes the next, so the reference follows each of them by the start
    # error.
    def start_lines(vi):
        return loop_start(vi, vmid, vdd)

    # The loop deck's ring runs up to about 200 ppm apart from the preset deck's, so VI is trimmed on this deck,
    # by secant steps once two points are known. A trim can move the reset's feedback edge by a ring cycle,
    # because the ring's first cycles and the divider's phase depend on VI, so the reset is then probed again.
    early = reset_edges(folder, "probe_reset", parts + [top], params, start_lines(vi0), vdd)
    trims = []
    for trim in range(LOOP_TRIMS + 1):
        start = start_lines(vi0)
        kvco_p = ring_table.kvco_p(code, vi0)
        try:
            edges, ring_offset, vp_mean = count_edges(folder, f"probe_count{trim}", parts + [top], params, start,
                                                      early, vdd, kvco_p, start_error)
        except ResetMoved as moved:
            print(f"loop deck: {moved}, probing the reset again")
            early = reset_edges(folder, f"probe_reset{trim}", parts + [top], params, start, vdd)
            edges, ring_offset, vp_mean = count_edges(folder, f"probe_count{trim}b", parts + [top], params, start,
                                                      early, vdd, kvco_p, start_error)
        print(f"loop deck: VI {vi0:.5f} V, ring {ring_offset * 1e6:+.0f} ppm with VP at VMID at the end of the "
              f"reset hold (VP - VMID {vp_mean * 1e3:+.2f} mV, Kvco_P {kvco_p / 1e9:.3f} GHz/V)")
        trims.append((vi0, ring_offset))
        if abs(ring_offset) * 1e6 <= PRESET_PPM or trim == LOOP_TRIMS:
            break
        if len(trims) > 1 and trims[-1][1] != trims[-2][1]:
            slope = (trims[-1][1] - trims[-2][1]) * TARGET_HZ / (trims[-1][0] - trims[-2][0])
        vi0 -= ring_offset * TARGET_HZ / slope
    return {"code": code, "vi": vi0, "vmid": vmid, "params": params, "blocks": blocks, "start": start,
            "edges": edges, "ring_offset": ring_offset}


def corner_parts():
    try:
        parts = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    return parts, str(ROOT / "spice/arkquadpll.sp"), float(os.environ["SIGNOFF_VDD"])


def locked_run(folder, parts, top, vdd, fixed):
    """The probes and the lock run with the present integration method, from the preset. Returns the probes'
    figures and the lock run's log."""
    begun = settle_start(folder, parts, top, vdd, fixed)
    edges = begun["edges"]
    stop = edges[-1] + RUN_CYCLES * TREF + TREF / 2
    while edges[-1] + TREF < stop:
        edges.append(edges[-1] + TREF)
    window = (stop - TREF / 2 - HOLD_CYCLES * TREF, stop - TREF / 2)
    control = ["set wr_singlescale", f"tran 1p {stop:.6e} 0 {STEPS[method[0]]}",
               f"meas tran ivdd avg i(vdd) from={window[0]:.6e} to={window[1]:.6e}",
               "echo supply_current = $&ivdd",
               "wrdata edges.txt v(ref) v(fb)"]
    text = simulate(folder, f"lock_{method[0]}", deck("loop lock", parts + [top], ROOT / "benches/loop.sp",
                                                      begun["params"], control,
                                                      begun["start"] + [reference(edges, vdd)]))
    return begun, text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parts, top, vdd = corner_parts()
    fixed = preset_blocks(folder, parts, vdd)
    for attempt, name in enumerate(METHODS):
        method[0] = name
        try:
            begun, text = locked_run(folder, parts, top, vdd, fixed)
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or attempt + 1 == len(METHODS):
                raise
            stopped = re.search(r"\btime = ([0-9.eE+-]+)", str(error))
            when = f" at {float(stopped[1]) * 1e9:.3f} ns" if stopped else ""
            print(f"note: a deck of the loop bench with method={name} stopped{when} (see its log in the run "
                  f"folder), so its probes and lock run are run again from the same preset with "
                  f"method={METHODS[attempt + 1]}")
    code, vi0, blocks = begun["code"], begun["vi"], begun["blocks"]
    ring_offset = begun["ring_offset"]
    print(f"loop_method = {METHODS.index(method[0])}")

    # transistor figures
    wave = measure.read_wrdata(folder / "edges.txt", 2)
    ref_edges = measure.rising_edges(wave[:, 0], wave[:, 1], vdd / 2)
    fb_edges = measure.rising_edges(wave[:, 0], wave[:, 2], vdd / 2)
    figures = measure.lock_figures(ref_edges, fb_edges, TREF, HOLD_CYCLES)
    current = values(text, "supply_current")
    if len(current) != 1:
        raise BenchError("the run gave no supply current")
    np.savetxt(folder / "errors.csv", np.column_stack([ref_edges - ref_edges[0], figures["errors"]]),
               delimiter=",", header="time_s,edge_error_s", comments="")
    first = int(np.searchsorted(ref_edges, RESET_RELEASE))
    run_edges, run_errors = ref_edges[first:], figures["errors"][first:]
    slips = measure.count_slips(run_edges, fb_edges, FIRST_CYCLES)
    correction = measure.correction_pct(run_errors, FIRST_CYCLES)

    print(f"hold_err_ps = {figures['hold_err'] * 1e12:.3f}")
    print(f"power_mw = {-current[0] * vdd * 1e3:.4f}")
    print(f"settle_ns = {figures['settle'] * 1e9:.2f}")
    print(f"first_err_ps = {run_errors[0] * 1e12:.2f}")
    print(f"tr_count_slips = {slips}")
    print(f"tr_correction_pct = {correction:.2f}")
    print(f"start_offset_ppm = {ring_offset * 1e6:.1f}")
    print(f"preset_code = {code}")
    print(f"preset_vi_v = {vi0:.4f}")
    sys.stdout.flush()

    # model against transistors
    try:
        modelled, step = compare(blocks, code, run_errors, ring_offset)
        np.savetxt(folder / "step.csv", np.column_stack([run_edges - run_edges[0], run_errors, modelled]),
                   delimiter=",", header="time_s,transistor_error_s,model_error_s", comments="")
        print(f"step_err_pct = {step:.2f}")
    finally:
        spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in spent):.0f}")


# ------------------------------------------------------------------------------------------------------------
# Supply step, outside CI
# ------------------------------------------------------------------------------------------------------------

def stepped_body(folder, vdd, when):
    """The loop deck's body with VDD stepped up by SUPPLY_STEP over SUPPLY_EDGE from the time given."""
    text = (ROOT / "benches/loop.sp").read_text()
    source = (f"Vdd   vdd  0 PWL(0 {vdd:.5f} {when:.6e} {vdd:.5f} {when + SUPPLY_EDGE:.6e} "
              f"{vdd + SUPPLY_STEP:.5f})")
    text, found = re.subn(r"(?m)^Vdd\s+vdd\s+0\s+\{vdd\}\s*$", source, text)
    if found != 1:
        raise BenchError(f"the loop deck has {found} lines 'Vdd vdd 0 {{vdd}}' to step, not one")
    body = folder / "loop_step.sp"
    body.write_text(text)
    return body


def supply_offset(folder, parts, vdd, code, vi, vmid):
    """The ring's settled fractional frequency change with VDD up by SUPPLY_STEP, VI held at its level against
    VSS and VP at VMID, from the preset deck at each supply.

    VI is set as an offset from VMID in that deck, so the raised supply is run twice, the second time with the
    offset taken from the VMID of the first."""
    (low, vmid_low), = ring_runs(folder, "supply_low", parts, vdd / 2, [(code, vi - vmid, vdd)])
    raised = vdd + SUPPLY_STEP
    (_, vmid_high), = ring_runs(folder, "supply_high0", parts, raised / 2, [(code, vi - vmid_low, raised)])
    (high, _), = ring_runs(folder, "supply_high", parts, raised / 2, [(code, vi - vmid_high, raised)])
    return high / low - 1


def excursion(errors, before):
    """Edge errors less their mean over the cycles before the step, from the step's cycle on."""
    errors = np.asarray(errors, float)
    return errors[before:] - np.mean(errors[:before])


def supply_step():
    """The locked loop at one corner with VDD stepped up, on transistors and on the model from the same ring
    frequency step, written to supply_step.csv."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply_step")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parts, top, vdd = corner_parts()
    begun = settle_start(folder, parts, top, vdd, preset_blocks(folder, parts, vdd), start_error=0.0)
    code, params, blocks = begun["code"], begun["params"], begun["blocks"]
    start, edges = begun["start"], begun["edges"]
    settled = supply_offset(folder, parts, vdd, code, begun["vi"], begun["vmid"])

    # reference edges through the lock and the step
    first = len(edges) - 1
    while len(edges) < first + STEP_BEFORE + STEP_AFTER + 1:
        edges.append(edges[-1] + TREF)
    step_edge = edges[first + STEP_BEFORE]
    when = step_edge + SUPPLY_AFTER
    stop = edges[-1] + TREF / 2
    control = ["set wr_singlescale", f"tran 1p {stop:.6e} 0 {STEPS[method[0]]}",
               "wrdata step.txt v(ref) v(fb) v(xpll.ckp) v(xpll.vp)-v(xpll.vmid) v(xpll.vi)"]
    simulate(folder, "step", deck("loop supply step", parts + [top], stepped_body(folder, vdd, when), params,
                                  control, start + [reference(edges, vdd)]))

    # transistor errors and the ring's own step between the pump pulses
    wave = measure.read_wrdata(folder / "step.txt", 5)
    time = wave[:, 0]
    ref_edges = measure.rising_edges(time, wave[:, 1], vdd / 2)
    fb_edges = measure.rising_edges(time, wave[:, 2], vdd / 2)
    ring = measure.rising_edges(time, wave[:, 3], vdd / 2)
    errors = measure.edge_errors(ref_edges, fb_edges)
    counted = ref_edges >= edges[first] - TREF / 4
    ref_edges, errors = ref_edges[counted], errors[counted]
    if ref_edges.size < STEP_BEFORE + STEP_AFTER:
        raise BenchError(f"the step run gave {ref_edges.size} reference edges after its first count")
    before = measure.frequency_offset(ring, TARGET_HZ, step_edge - TREF + QUIET_START, step_edge - QUIET_END)
    after = measure.frequency_offset(ring, TARGET_HZ, step_edge + QUIET_START, step_edge + TREF - QUIET_END)
    jump = (1 + after) / (1 + before) - 1
    transistor = excursion(errors, STEP_BEFORE)
    vp = wave[:, 4][time >= when]

    # The ring runs about twice its settled step in the first cycle after the step, while the bias settles. The
    # model takes one constant step, so it is given the settled one.
    cycles = transistor.size
    clamped = dict(blocks, vp_min_v=blocks["vmid_v"] - OLD_VP_CLAMP, vp_max_v=blocks["vmid_v"] + OLD_VP_CLAMP)
    clamped["ring"] = dict(blocks["ring"], bands=[dict(entry, vp_curve_v=list(blocks["ring"]["vp_v"]))
                                                  for entry in blocks["ring"]["bands"]])
    modelled = {}
    for name, chosen in (("model", blocks), ("clamped", clamped)):
        try:
            moved = model_loop.step_errors(chosen, code, RATIO, 0.0, settled, cycles)
            still = model_loop.step_errors(chosen, code, RATIO, 0.0, 0.0, cycles)
        except (ValueError, ArithmeticError) as error:
            raise BenchError(f"the model can't run the supply step: {error}") from None
        modelled[name] = np.asarray(moved) - np.asarray(still)

    np.savetxt(folder / "supply_step.csv",
               np.column_stack([ref_edges[STEP_BEFORE:] - step_edge, transistor, modelled["model"],
                                modelled["clamped"]]),
               delimiter=",", header="time_s,transistor_error_s,model_error_s,clamped_model_error_s", comments="")
    print(f"step_band = {code}")
    print(f"step_vdd_mv = {SUPPLY_STEP * 1e3:.1f}")
    print(f"step_ring_ppm = {jump * 1e6:.0f}")
    print(f"step_ring_ghz_per_v = {jump * TARGET_HZ / SUPPLY_STEP / 1e9:.3f}")
    print(f"step_settled_ppm = {settled * 1e6:.0f}")
    print(f"step_settled_ghz_per_v = {settled * TARGET_HZ / SUPPLY_STEP / 1e9:.3f}")
    for name, values in (("transistor", transistor), ("model", modelled["model"]),
                         ("clamped", modelled["clamped"])):
        peak = int(np.argmax(np.abs(values)))
        print(f"step_{name}_peak_ps = {values[peak] * 1e12:.1f}")
        print(f"step_{name}_peak_ns = {peak * TREF * 1e9:.1f}")
        print(f"step_{name}_end_ps = {values[-1] * 1e12:.1f}")
    print(f"step_vp_low_mv = {np.min(vp) * 1e3:.1f}")
    print(f"step_vp_high_mv = {np.max(vp) * 1e3:.1f}")
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in spent):.0f}")


if __name__ == "__main__":
    try:
        if os.environ.get("ARKQUADPLL_LOOP_RUN") == "supply-step":
            supply_step()
        else:
            main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

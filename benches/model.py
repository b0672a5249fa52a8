# ------------------------------------------------------------------------------------------------------------
# model.py  Model bench: block parameters and loop figures
# ------------------------------------------------------------------------------------------------------------
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.spice import BenchError, ictl_copy, preset_lines, simulate, time_step

ROOT         = Path(__file__).resolve().parent.parent
TREF         = 1 / 300e6
# The ring and power runs take time_step, whose convergence check is noted there.

# ring schedule
VI_POINTS    = 5
VI_MARGIN    = 0.2
VP_DITHER    = 0.03
# The VP sweep runs at the middle VI point out to both rails, where the pump's own range ends.
VP_STEPS     = (0.15,)
RING_START   = 1.0e-9
# The ring follows a VI, VP or band step to within a dither's resolution only after about 0.3 ns at ss. With
# 0.1 ns every first window after a step read low, and Kvco_P came out up to a third low or negative.
SETTLE       = 0.3e-9
WINDOW       = 0.4e-9
CLAMP_WINDOW = 1.0e-9
BAND_SETTLE  = 0.3e-9
EDGE         = 10e-12

# pump schedule
# A 5 ps step stops at ff once the pump deck carries the filter. Against 2 ps, 3 ps moves the fitted gains by
# under 1 % at tt and ff.
PUMP_STEP    = "3p"
PUMP_FIRST   = 1.5e-9
PUMP_LEAD    = 0.5e-9
PULSE_WIDTH  = 0.8e-9
PULSE_ERRORS = (20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12)
SETTLE_CYCLES = 3
PULSE_MISFIT = 0.25
# With GEAR a 100 ps pulse swings VP by about 0.3 V at ff, where the proportional pump's charge compresses, so
# the GEAR fit stops at 50 ps. Only the fit without GEAR, which sets the locked loop, is held to PULSE_MISFIT,
# because a stronger pump compresses even at 50 ps.
GEAR_FIT_MAX = 50e-12
# VP reaches either end of its range within 0.01 mV 0.5 ns after UP or DN is held at tt.
PUMP_HOLD    = 1.0e-9
HOLD_WINDOW  = 0.25e-9

# jitter and spur, at the corner where the specification sets them
NOISE_CORNER = "ss"

# power run
POWER_HZ     = 4.8e9
POWER_START  = 1.5e-9

BLOCKS = ["bias", "pfd", "pump", "vco", "div2", "buffers", "div78", "samplers"]
FAST_BLOCKS = ["bias", "vco", "div2", "buffers", "div78", "samplers"]
SUPPLIES = {"bias": "vbias", "vco": "vvco", "div2": "vdiv2", "buffers": "vbuf", "div78": "vdiv78",
            "samplers": "vsamp", "pfd": "vpfd", "pump": "vpump"}


# CPU seconds of each part's ngspice runs in this process
PART_CPU_S = {}


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def netlist(title, parts, body, params, lines):
    """The deck's circuit: title, included parts, the bench body, its parameters and extra lines."""
    text = [f"* {title}", *(f".include {part}" for part in parts), (ROOT / "benches" / body).read_text()]
    text += [f".param {name}={value}" for name, value in params.items()]
    return text + list(lines)


def deck(title, parts, body, params, lines, control):
    # Batch ngspice runs the last analysis again after the control block unless told to quit.
    text = netlist(title, parts, body, params, lines)
    text += [".control", "set wr_singlescale", *control, "quit", ".endc", ".end", ""]
    return "\n".join(text)


def pwl(name, plus, minus, points):
    return f"{name} {plus} {minus} PWL(" + " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points) + ")"


def corner_values(environment):
    """The corner's settings from signoff's variables."""
    def number(name, default=None):
        text = environment.get(f"SIGNOFF_{name.upper()}", environment.get(f"SIGNOFF_{name}"))
        if text is None:
            if default is None:
                raise BenchError(f"SIGNOFF_{name.upper()} is not set: run this bench through signoff")
            return default
        try:
            return float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is '{text}', not a number") from None

    corner = environment.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set: run this bench through signoff")
    ccm = number("ccm", 1.0)
    if ccm not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_CCM is {ccm}, not 0 or 1")
    return {"corner": corner, "vdd": number("vdd"), "temp": number("temp"), "rscale": number("rscale"),
            "cscale": number("cscale"), "ccm": int(ccm)}


# ------------------------------------------------------------------------------------------------------------
# Ring: frequency, ICTL and VP gain over VI, and the VP path over its swing, every band
# ------------------------------------------------------------------------------------------------------------

def vp_sweep(vdd):
    """VP offsets from VMID of the sweep, from rail to rail, without the dither points."""
    ends = (vdd / 2,)
    return sorted([-value for value in VP_STEPS + ends] + list(VP_STEPS + ends))


def ring_schedule(vi_points, sweep, codes):
    """VI, VP and band steps of one run through the bands in order, each band's windows (point, VP offset,
    start, stop), the clamp window where band 15 comes last, and the stop time.

    Every VI point has the two dither windows. The middle point also has the sweep, highest offset first and
    the negative ones after the dithers, so that no VP step crosses the whole swing. The clamp window holds VI
    and VP at the top of their ranges."""
    middle = len(vi_points) // 2
    around = ([offset for offset in sorted(sweep, reverse=True) if offset > 0] + [VP_DITHER, -VP_DITHER]
              + [offset for offset in sorted(sweep, reverse=True) if offset < 0])
    vi_steps, vp_steps, code_steps = [(0.0, vi_points[0])], [(0.0, VP_DITHER)], [(0.0, codes[0])]
    windows, time = {}, RING_START
    for position, code in enumerate(codes):
        if position:
            for steps, value in ((code_steps, code), (vi_steps, vi_points[0]), (vp_steps, VP_DITHER)):
                steps += [(time, steps[-1][1]), (time + EDGE, value)]
            time += BAND_SETTLE
        band = windows[code] = []
        for index, vi in enumerate(vi_points):
            for offset in around if index == middle else (VP_DITHER, -VP_DITHER):
                if band:
                    vi_steps += [(time, vi_steps[-1][1]), (time + EDGE, vi)]
                    vp_steps += [(time, vp_steps[-1][1]), (time + EDGE, offset)]
                band.append((index, offset, time + SETTLE, time + SETTLE + WINDOW))
                time += SETTLE + WINDOW
    clamp = None
    if codes[-1] == 15:
        vp_steps += [(time, vp_steps[-1][1]), (time + EDGE, max(sweep))]
        clamp = (time + SETTLE, time + SETTLE + CLAMP_WINDOW)
        time = clamp[1]
    return vi_steps, vp_steps, code_steps, windows, clamp, time


def ring_run(folder, parts, ccm, vdd, codes, vi_points):
    vi_steps, vp_steps, code_steps, _, _, stop = ring_schedule(vi_points, vp_sweep(vdd), codes)
    lines = [pwl("Vvi", "vi", "0", vi_steps), pwl("Vvp", "vp", "vmid", vp_steps), *preset_lines(vdd)]
    for bit in range(4):
        lines.append(pwl(f"Vb{bit}", f"b{bit}", "0", [(time, vdd * ((code >> bit) & 1)) for time, code in code_steps]))
    control = [f"tran 1p {stop:.7e} 0 {time_step(vdd)}", "wrdata ring.txt v(ckp) v(ckn) v(ip) v(in) i(victl) v(vmid)"]
    simulate(folder, "ring", deck("ring", parts, "model_ring.sp", {"ccm": ccm}, lines, control))


def ring_bands(path, vi_points, codes, vdd):
    """Each band's table from the run, the VP offsets of its VP curve, the divider's verdicts (ring frequency,
    divided) where they can be judged, and VMID.

    The VP curve is u = (f - f(VI)) / Kvco_P at the middle VI point, where f(VI) and Kvco_P are the mean and the
    slope of the two dither points, so u passes exactly through them."""
    sweep = vp_sweep(vdd)
    _, _, _, windows, clamp, _ = ring_schedule(vi_points, sweep, codes)
    middle = len(vi_points) // 2
    offsets = sorted(sweep + [VP_DITHER, -VP_DITHER])
    wave = measure.read_wrdata(path, 6)
    time, ring, output = wave[:, 0], wave[:, 1] - wave[:, 2], wave[:, 3] - wave[:, 4]
    if time[-1] < max(stop for *_, stop in windows[codes[-1]]) - 1e-13:
        raise BenchError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the last band's windows")
    tables, verdicts, vmid = [], [], []
    for code in codes:
        frequency, current = {}, {}
        for index, offset, start, stop in windows[code]:
            frequency[index, offset] = measure.window_frequency(time, ring, start, stop)
            vmid.append(measure.window_mean(time, wave[:, 6], start, stop))
            if abs(offset) == VP_DITHER:
                current.setdefault(index, []).append(measure.window_mean(time, wave[:, 5], start, stop))
            else:
                verdicts.append((frequency[index, offset], measure.divides_by_two(time, ring, output, start, stop)))
        for index in range(len(vi_points)):
            spans = [(start, stop) for point, offset, start, stop in windows[code]
                     if point == index and abs(offset) == VP_DITHER]
            start, stop = spans[0][0], spans[-1][1]
            verdicts.append((measure.window_frequency(time, ring, start, stop),
                             measure.divides_by_two(time, ring, output, start, stop)))
        f_hz = [(frequency[index, VP_DITHER] + frequency[index, -VP_DITHER]) / 2 for index in range(len(vi_points))]
        kvco_p = [(frequency[index, VP_DITHER] - frequency[index, -VP_DITHER]) / (2 * VP_DITHER)
                  for index in range(len(vi_points))]
        tables.append({
            "band": code,
            "f_hz": f_hz,
            "ictl_a": [float(np.mean(current[index])) for index in range(len(vi_points))],
            "kvco_p_hz_per_v": kvco_p,
            "vp_curve_v": [(frequency[middle, offset] - f_hz[middle]) / kvco_p[middle] for offset in offsets],
        })
    if clamp:
        verdicts.append((measure.window_frequency(time, ring, *clamp), measure.divides_by_two(time, ring, output, *clamp)))
    verdicts = [(frequency, divided) for frequency, divided in verdicts if divided is not None]
    return tables, offsets, verdicts, float(np.mean(vmid))


def divider_reach(verdicts):
    """Highest ring frequency below which the divider divided at every point shown to it."""
    reach = 0.0
    for frequency, divided in sorted(verdicts):
        if not divided:
            break
        reach = frequency
    if reach <= 0:
        raise BenchError("the divider did not divide at the slowest ring point")
    return reach


def vi_for(band, vi_points, target):
    """VI at which a band's ring runs at the target, by linear interpolation between measured points."""
    f_hz = band["f_hz"]
    for index in range(len(vi_points) - 1):
        low, high = f_hz[index], f_hz[index + 1]
        if min(low, high) <= target <= max(low, high) and high != low:
            return vi_points[index] + (target - low) * (vi_points[index + 1] - vi_points[index]) / (high - low)
    return None


# ------------------------------------------------------------------------------------------------------------
# Pump and PFD: gains against ICTL, match, reset overlap
# ------------------------------------------------------------------------------------------------------------

def pump_schedule(vdd):
    """REF and FB edges cycle by cycle: aligned cycles, then each PULSE_ERRORS error with GEAR off and those up
    to GEAR_FIT_MAX with GEAR on, then UP held and DN held for PUMP_HOLD each.

    Returns the two edge trains, the GEAR steps, the windows (overlap, power, the ends of VP's range, and one a
    pulse, keyed by gear and error) and the stop time.
    """
    pulses = {0: list(PULSE_ERRORS), 1: [error for error in PULSE_ERRORS if abs(error) <= GEAR_FIT_MAX]}
    errors = [0.0] * SETTLE_CYCLES
    for gear_state in (0, 1):
        errors += pulses[gear_state] + [0.0] * SETTLE_CYCLES
    cycles = [PUMP_FIRST + cycle * TREF for cycle in range(len(errors))]

    def train(edges):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge - EDGE, 0.0), (edge, vdd), (edge + PULSE_WIDTH, vdd), (edge + PULSE_WIDTH + EDGE, 0.0)]
        return points

    # GEAR rises in the middle of the aligned cycles between the two sets. Each set's zero-error charge comes
    # from an aligned cycle clear of the GEAR step.
    first = {0: SETTLE_CYCLES, 1: 2 * SETTLE_CYCLES + len(pulses[0])}
    gear_on = cycles[first[0] + len(pulses[0])] + TREF / 2
    gear = [(0.0, 0.0), (gear_on, 0.0), (gear_on + EDGE, vdd)]
    windows = {"overlap": (cycles[1] - 0.5e-9, cycles[1] + 0.5e-9), "power": (cycles[1] - 0.3e-9, cycles[2] - 0.3e-9)}
    for gear_state, zero in ((0, SETTLE_CYCLES - 1), (1, len(errors) - 1)):
        chosen = [zero] + list(range(first[gear_state], first[gear_state] + len(pulses[gear_state])))
        for cycle in chosen:
            windows[(gear_state, errors[cycle])] = (cycles[cycle] - PUMP_LEAD, cycles[cycle] + TREF - PUMP_LEAD)
    ref_edges = [cycle - min(error, 0.0) for cycle, error in zip(cycles, errors)]
    fb_edges = [cycle + max(error, 0.0) for cycle, error in zip(cycles, errors)]

    # VP's range: a REF edge with no FB holds UP until the next FB edge, which resets the detector, and a second
    # FB edge then holds DN. GEAR is still on, so the stronger pump reaches the range's ends.
    hold = cycles[-1] + TREF
    ref_edges.append(hold)
    fb_edges += [hold + PUMP_HOLD, hold + 2 * PUMP_HOLD]
    windows["vp_max"] = (hold + PUMP_HOLD - HOLD_WINDOW, hold + PUMP_HOLD - EDGE)
    stop = hold + 3 * PUMP_HOLD
    windows["vp_min"] = (stop - HOLD_WINDOW, stop - EDGE)
    return train(ref_edges), train(fb_edges), gear, windows, stop


def pump_run(folder, parts, netlist, vdd, ictl_target, vi, vmid):
    copy, ratio = ictl_copy(netlist)
    ref, fb, gear, windows, stop = pump_schedule(vdd)
    lines = [copy, pwl("Vref", "refsrc", "0", ref), pwl("Vfb", "fbsrc", "0", fb), pwl("Vgear", "gear", "0", gear),
             f".ic v(vi)={vi:.6f} v(vp)={vmid:.6f} v(vmid)={vmid:.6f}",
             f".ic v(xpfd.au)=0 v(xpfd.bu)={vdd} v(xpfd.ad)=0 v(xpfd.bd)={vdd}"]
    control = [f"tran 1p {stop:.7e} 0 {PUMP_STEP}",
               "wrdata pump.txt i(vmp) i(vmi) i(victl) v(up) v(dn) i(vpfd) i(vpump) v(vp)",
               "wrdata pfdinput.txt v(ref)"]
    simulate(folder, "pump", deck("pump", parts, "model_pump.sp", {"ictl_drive": f"{ictl_target / ratio:.6e}"},
                                  lines, control))
    return pump_figures(measure.read_wrdata(folder / "pump.txt", 8), windows, vdd)


def pulse_fit(errors, charges, zero):
    """Slopes of charge against error for each sign, through the zero-error charge, and the worst misfit.

    errors and charges are matched lists (error > 0: feedback late, UP first). Returns (up slope, down slope,
    largest distance of a charge from its fit in parts of that pulse's charge less the zero-error charge).
    """
    slopes = {}
    for sign in (1, -1):
        pairs = [(error, charge - zero) for error, charge in zip(errors, charges) if error * sign > 0]
        if len(pairs) < 2:
            raise BenchError("the pump fit needs two errors of each sign")
        slopes[sign] = sum(e * q for e, q in pairs) / sum(e * e for e, _ in pairs)
        if slopes[sign] <= 0:
            side = "late" if sign > 0 else "early"
            raise BenchError(f"the pump moves {slopes[sign]:.3g} A of charge a second of error with feedback {side}")
    misfit = max(abs((charge - zero) / (slopes[1 if error > 0 else -1] * error) - 1)
                 for error, charge in zip(errors, charges))
    return slopes[1], slopes[-1], misfit


def pump_figures(wave, windows, vdd):
    """Pump gains, match and zero-error charge from short pulses, the detector's reset overlap, both supplies,
    and the ends of VP's range.

    Each pulse's charge is the integral of a pump's output current over its own reference cycle. The gains are
    the fitted slopes against the error over ICTL, the mismatch is the two slopes' difference, and the
    zero-error charge of the aligned cycles is given as a time at the mean slope. VP's range ends where the
    held pump's current meets the current that R_P draws back to VMID.
    """
    time = wave[:, 0]
    figures = {"kp": [], "ki": [], "mismatch_p": None, "mismatch_i": None, "offset_p_s": [], "offset_i_s": []}
    for gear_state in (0, 1):
        widest = GEAR_FIT_MAX if gear_state else math.inf
        keys = sorted(key for key in windows if isinstance(key, tuple) and key[0] == gear_state
                      and abs(key[1]) <= widest)
        errors = [error for _, error in keys if error]
        charges = {path: {} for path in ("p", "i")}
        ictl = []
        for key in keys:
            start, stop = windows[key]
            for path, column in (("p", 1), ("i", 2)):
                charges[path].setdefault(key[1], []).append(measure.window_mean(time, wave[:, column], start, stop)
                                                            * (stop - start))
            ictl.append(measure.window_mean(time, wave[:, 3], start, stop))
        if not errors or 0.0 not in charges["p"]:
            raise BenchError(f"the pump run holds no pulses or no aligned cycle with GEAR {gear_state}")
        ictl = float(np.mean(ictl))
        if ictl <= 0:
            raise BenchError("ICTL does not flow into the pump")
        for path in ("p", "i"):
            zero = float(np.mean(charges[path][0.0]))
            try:
                up, down, misfit = pulse_fit(errors, [charges[path][error][0] for error in errors], zero)
            except BenchError as error:
                raise BenchError(f"{error}, {path} path with GEAR {gear_state}") from None
            if gear_state == 0 and misfit > PULSE_MISFIT:
                raise BenchError(f"a pulse of the {path} pump misses its line by {misfit * 100:.0f} % with GEAR "
                                 f"{gear_state}")
            mean = (up + down) / 2
            figures[f"k{path}"].append(mean / ictl)
            figures[f"offset_{path}_s"].append(zero / mean)
            if gear_state == 0:
                figures[f"mismatch_{path}"] = (up - down) / mean
    overlap = measure.pulse_overlap(time, wave[:, 4], wave[:, 5], vdd / 2, *windows["overlap"])
    currents = {block: measure.window_mean(time, wave[:, column], *windows["power"])
                for block, column in (("pfd", 6), ("pump", 7))}
    ends = tuple(measure.window_mean(time, wave[:, 8], *windows[name]) for name in ("vp_min", "vp_max"))
    if not 0.0 <= ends[0] < ends[1] <= vdd:
        raise BenchError(f"the held pump puts VP at {ends[0]:.4f} V with DN and {ends[1]:.4f} V with UP")
    return figures, overlap, measure.block_power(currents, vdd, ["pfd", "pump"]), ends


# ------------------------------------------------------------------------------------------------------------
# Power: the 2.4 GHz blocks, ratio 8
# ------------------------------------------------------------------------------------------------------------

def power_run(folder, parts, ccm, vdd, code, vi):
    stop = POWER_START + TREF
    names = " ".join(f"i({SUPPLIES[block]})" for block in FAST_BLOCKS)
    control = [f"tran 1p {stop:.7e} 0 {time_step(vdd)}", f"wrdata power.txt v(ckp) v(ckn) v(fb) {names}"]
    simulate(folder, "power", deck("power", parts, "model_power.sp", {"ccm": ccm, "code": code, "vin": f"{vi:.5f}"},
                                   preset_lines(vdd), control))
    wave = measure.read_wrdata(folder / "power.txt", 3 + len(FAST_BLOCKS))
    time = wave[:, 0]
    ring = measure.window_frequency(time, wave[:, 1] - wave[:, 2], POWER_START, stop)
    if abs(ring / POWER_HZ - 1) > 0.05:
        raise BenchError(f"the ring runs at {ring / 1e9:.3f} GHz in the power run, not {POWER_HZ / 1e9} GHz")
    if measure.rising_edges(time, wave[:, 3], vdd / 2).size == 0:
        raise BenchError("the divide-by-7/8 gave no feedback edge in the power run")
    currents = {block: measure.window_mean(time, wave[:, 4 + index], POWER_START, stop)
                for index, block in enumerate(FAST_BLOCKS)}
    return measure.block_power(currents, vdd, FAST_BLOCKS), ring


# ------------------------------------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------------------------------------

def measure_blocks(folder, parts, corner_env, codes=None):
    """Measure every block at the corner and mode in corner_env (signoff's variables), return the parameters.

    parts are the files every deck includes first ($SIGNOFF_HEADER and $SIGNOFF_NETLIST). With codes given, the
    ring is measured in those bands alone and the power run is left out, which is a set for the step alone. The
    set is checked by the model's own reader. Raises BenchError.
    """
    sys.path.insert(0, str(ROOT))
    from model.params import ParamError, validate
    try:
        return validate(block_parameters(folder, parts, corner_env, codes), "measured parameters",
                        step_only=codes is not None)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    except ParamError as error:
        raise BenchError(f"the model refuses the measured parameters: {error}") from None


def block_parameters(folder, parts, corner_env, codes=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_values(corner_env)
    vdd, ccm = corner["vdd"], corner["ccm"]
    try:
        netlist = "\n".join(Path(part).read_text() for part in parts)
    except OSError as error:
        raise BenchError(f"can't read a part of the decks: {error}") from None
    filter_values = measure.filter_values(netlist, corner["rscale"], corner["cscale"])
    vi_min, vi_max = VI_MARGIN, vdd - VI_MARGIN
    vi_points = [float(value) for value in np.linspace(vi_min, vi_max, VI_POINTS)]

    # ring: every band, or the bands asked for, in one run
    measured = list(range(16)) if codes is None else sorted(set(codes))
    start = children_cpu_s()
    ring_run(folder, parts, ccm, vdd, measured, vi_points)
    PART_CPU_S["ring"] = children_cpu_s() - start
    bands, vp_points, verdicts, vmid = ring_bands(folder / "ring.txt", vi_points, measured, vdd)

    # band and VI at 4.8 GHz
    reaching = [(abs(np.interp(vmid, vi_points, band["f_hz"]) - POWER_HZ), band["band"]) for band in bands
                if vi_for(band, vi_points, POWER_HZ) is not None]
    if not reaching:
        raise BenchError(f"no band reaches {POWER_HZ / 1e9} GHz with VI inside its range")
    code = min(reaching)[1]
    band = next(entry for entry in bands if entry["band"] == code)
    vi = vi_for(band, vi_points, POWER_HZ)
    ictl = float(np.interp(vi, vi_points, band["ictl_a"]))

    start = children_cpu_s()
    pump, overlap, slow_power, vp_range = pump_run(folder, parts, netlist, vdd, ictl, vi, vmid)
    PART_CPU_S["pump"] = children_cpu_s() - start
    ring_text = "ring runs of every band" if codes is None else f"ring runs of band {', '.join(map(str, measured))}"
    params = {
        "corner": corner["corner"], "ccm": ccm, "vdd_v": vdd, "temp_c": corner["temp"], "tref_s": TREF,
        "source": f"model bench, corner {corner['corner']}, ccm {ccm}: {ring_text}, pump through the PFD at band "
                  f"{code}, filter read from the netlist",
        "filter": filter_values,
        "vmid_v": vmid, "vi_min_v": vi_min, "vi_max_v": vi_max, "vp_min_v": vp_range[0], "vp_max_v": vp_range[1],
        "ring": {"vi_v": vi_points, "vp_v": vp_points, "bands": bands},
        "pump": pump,
        "pfd": {"reset_overlap_s": overlap},
        "div2": {"fmax_hz": divider_reach(verdicts)},
    }
    if codes is None:
        start = children_cpu_s()
        power, _ = power_run(folder, parts, ccm, vdd, code, vi)
        PART_CPU_S["power"] = children_cpu_s() - start
        params["source"] += f", power at {POWER_HZ / 1e9} GHz"
        params["power_w"] = {block: {**power, **slow_power}[block] for block in BLOCKS}
    return params


# ------------------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------------------

def figure(name, value, bound, unit):
    """Print a figure, or its bound with a note where the model found none within that bound."""
    if not math.isfinite(value):
        print(f"note: the model found no {name} within {bound:g} {unit}, so the bound is printed")
        value = bound
    print(f"{name} = {value:.3f}")


def noise_figures(folder, parts, params):
    """Print the random jitter and reference spur estimates and their parts, and keep the inputs in noise.json."""
    from benches import noise as bench
    from model import noise
    from model.loop import operating_point
    netlist = "\n".join(Path(part).read_text() for part in parts)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    inputs, ripple = bench.noise_inputs(folder, parts, netlist, params)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    point = operating_point(params, inputs["band"], 8)
    if point is None:
        raise BenchError(f"band {inputs['band']} has no operating point at ratio 8")
    try:
        budget = noise.jitter_budget(inputs, point, params["filter"], params["temp_c"])
        spur = noise.spur_dbc(ripple, point, params["filter"])
    except noise.NoiseError as error:
        raise BenchError(f"the noise model refuses the measured inputs: {error}") from None
    record = {"source": f"model bench, corner {params['corner']}, ccm {params['ccm']}, band {inputs['band']} at "
                        f"{noise.JITTER_BAND[0] / 1e6:g} to {noise.JITTER_BAND[1] / 1e6:g} MHz",
              "inputs": inputs, "ripple": ripple, "point": point,
              "rj_s": budget["rj_s"], "share": budget["share"], "f_hz": budget["f_hz"].tolist(),
              "density": {name: values.tolist() for name, values in budget["density"].items()},
              "spur": spur}
    (folder / "noise.json").write_text(json.dumps(record, indent=1) + "\n")

    print("note: rj_ps is an estimate from simulated sensitivities and device noise (the ring's kick sensitivity "
          "and .noise densities at its bias points) through the model's loop transfers, not a noise simulation. "
          "div2, the ring's clock buffers and the feedback path (buffb, div78) are not in it, and the reference is "
          "assumed at "
          f"{noise.REFERENCE_FLOOR_DBC:g} dBc/Hz at 300 MHz")
    print(f"rj_ps = {budget['rj_s'] * 1e12:.3f}")
    for name in noise.SOURCES:
        print(f"rj_{name}_pct = {budget['share'][name] * 100:.2f}")
        print(f"rj_{name}_ps = {budget['rms_s'][name] * 1e12:.3f}")
    worst = spur["worst"]
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"spur_vi_v = {worst['vi_v']:.3f}")
    print(f"spur_mismatch_i_pct = {worst['mismatch_i'] * 100:.3f}")
    print(f"spur_mismatch_p_pct = {worst['mismatch_p'] * 100:.3f}")
    print(f"spur_idle_i_na = {worst['idle_i_a'] * 1e9:.3f}")
    print(f"spur_idle_p_na = {worst['idle_p_a'] * 1e9:.3f}")
    print(f"spur_offset_ps = {worst['offset_s'] * 1e12:.3f}")
    print(f"spur_overlap_ps = {ripple['overlap_s'] * 1e12:.2f}")
    print(f"noise_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    PART_CPU_S.update(bench.PART_CPU_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    try:
        parts = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    params = measure_blocks(folder, parts, os.environ)
    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    sys.path.insert(0, str(ROOT))
    from model import loop
    from model.params import ParamError, load
    try:
        params = load(path)
        figures = loop.loop_figures(params)
        relock = loop.relock_ns(params)
        start = loop.coldstart_us(params)
    except (ParamError, loop.ModelError) as error:
        raise BenchError(f"the model refuses the measured parameters: {error}") from None

    # loop figures, every band and both ratios, then each ratio alone
    for row in figures["rows"]:
        print(f"ratio {row['ratio']} band {row['band']:2d}: bandwidth {row['bw_mhz']:.2f} MHz, peaking "
              f"{row['peaking_db']:.2f} dB, beta_p {row['beta_p']:.3f}")
    # A loop whose gain stays above -3 dB up to half the reference frequency has no bandwidth to give, so
    # that frequency is printed as a bound.
    nyquist = 0.5e-6 / params["tref_s"]
    lines = [("bw_min_mhz", figures["bw_min_mhz"]), ("bw_max_mhz", figures["bw_max_mhz"])]
    for ratio in loop.RATIOS:
        rows = [row for row in figures["rows"] if row["ratio"] == ratio]
        lines += [(f"bw_min_r{ratio}_mhz", min(row["bw_mhz"] for row in rows)),
                  (f"bw_max_r{ratio}_mhz", max(row["bw_mhz"] for row in rows))]
        print(f"peaking_r{ratio}_db = {max(row['peaking_db'] for row in rows):.3f}")
    for name, value in lines:
        figure(name, value, nyquist, "MHz")
    print(f"peaking_db = {figures['peaking_db']:.3f}")

    # relock and cold start
    bound = loop.RELOCK_LIMIT_S * 1e9
    for direction, value in relock["by_direction"].items():
        figure(f"relock_{direction}_ns", value, bound, "ns")
    figure("relock_ns", relock["relock_ns"], bound, "ns")
    print(f"relock_gear_cycles = {relock['gear_cycles']}")
    print(f"stored_band_r7 = {relock['bands'][7]}")
    print(f"stored_band_r8 = {relock['bands'][8]}")
    figure("coldstart_us", start["coldstart_us"], loop.LOCK_LIMIT_S * 1e6, "us")

    # random jitter and reference spur
    if params["corner"] == NOISE_CORNER:
        noise_figures(folder, parts, params)
    else:
        print(f"note: jitter and spur are computed at {NOISE_CORNER} alone, where the specification sets them, "
              "because their kick and noise runs cost about two CPU-minutes")

    # power and the key parameters
    for block in BLOCKS:
        print(f"power_{block}_mw = {params['power_w'][block] * 1e3:.4f}")
    print(f"power_mw = {sum(params['power_w'].values()) * 1e3:.3f}")
    pump = params["pump"]
    print(f"vmid_v = {params['vmid_v']:.4f}")
    print(f"vp_min_v = {params['vp_min_v']:.4f}")
    print(f"vp_max_v = {params['vp_max_v']:.4f}")
    print(f"kp = {pump['kp'][0]:.4f}")
    print(f"ki = {pump['ki'][0]:.4f}")
    print(f"kp_gear = {pump['kp'][1]:.4f}")
    print(f"ki_gear = {pump['ki'][1]:.4f}")
    print(f"mismatch_p_pct = {pump['mismatch_p'] * 100:.2f}")
    print(f"mismatch_i_pct = {pump['mismatch_i'] * 100:.2f}")
    print(f"offset_p_ps = {pump['offset_p_s'][0] * 1e12:.2f}")
    print(f"offset_i_ps = {pump['offset_i_s'][0] * 1e12:.2f}")
    print(f"offset_p_gear_ps = {pump['offset_p_s'][1] * 1e12:.2f}")
    print(f"offset_i_gear_ps = {pump['offset_i_s'][1] * 1e12:.2f}")
    print(f"reset_overlap_ps = {params['pfd']['reset_overlap_s'] * 1e12:.2f}")
    print(f"div2_fmax_ghz = {params['div2']['fmax_hz'] / 1e9:.3f}")
    print(f"rp_kohm = {params['filter']['rp_ohm'] / 1e3:.3f}")

    # CPU time by part, the model's own last
    for part, seconds in PART_CPU_S.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_model_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {children_cpu_s() + own.ru_utime + own.ru_stime:.0f}")


def write_case(source, target, command):
    """Copy a run's params.json to a test case, its source naming the command that made it."""
    sys.path.insert(0, str(ROOT))
    from model.params import ParamError, load
    try:
        params = load(source)
    except ParamError as error:
        raise BenchError(f"{source} is not a parameter set: {error}") from None
    params["source"] = f"{command}: {params['source']}"
    Path(target).write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--case"]:
            write_case(*sys.argv[2:4], " ".join(sys.argv[4:]) or "make plant-cases")
        else:
            main()
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

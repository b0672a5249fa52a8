# ------------------------------------------------------------------------------------------------------------
# measure.py  Edge, lock and band figures from ngspice output
# ------------------------------------------------------------------------------------------------------------
import math
import re

import numpy as np


class MeasureError(Exception):
    """A waveform or log that can't give the figure asked for."""


# waveform files

def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale: time then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns + 1:
        raise MeasureError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not time and {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return data


# edges

def rising_edges(time, volts, level):
    """Times at which volts crosses level going up, by linear interpolation between samples."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge's time less the reference edge's (positive: feedback late)."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if feedback.size == 0:
        raise MeasureError("the feedback has no edge")
    place = np.clip(np.searchsorted(feedback, reference), 1, max(1, feedback.size - 1))
    before = feedback[place - 1]
    after = feedback[np.minimum(place, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


# lock figures

def lock_figures(reference, feedback, period, hold_cycles=20, settle_band=10e-12):
    """Largest absolute edge error over the last hold_cycles reference edges, and when the error last left the band.

    Every one of the last hold_cycles reference edges must have a feedback edge within half a period of it;
    otherwise an edge is missing and no figure is given.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < hold_cycles + 1:
        raise MeasureError(f"only {reference.size} reference edges, fewer than {hold_cycles + 1}")
    errors = edge_errors(reference, feedback)
    held = errors[-hold_cycles:]
    if np.any(np.abs(held) > period / 2):
        raise MeasureError("a reference edge in the hold window has no feedback edge within half a period")
    outside = np.nonzero(np.abs(errors) > settle_band)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] + 1 < errors.size:
        settle = reference[outside[-1] + 1] - reference[0]
    else:
        settle = math.nan
    return {"hold_err": float(np.max(np.abs(held))), "settle": settle, "first_err": float(errors[0]), "errors": errors}


# ring bench log

BAND = re.compile(r"^band\s+(\d+)\s+f_bottom\s*=\s*(\S+)\s+f_top\s*=\s*(\S+)\s*$", re.M)
CLAMP = re.compile(r"^clamped\s+f_max\s*=\s*(\S+)\s*$", re.M)


def band_table(text, bands=16):
    """{code: (f at the bottom of VI's range, f at the top)} in GHz, from the ring bench's band lines."""
    table = {}
    for code, bottom, top in BAND.findall(text):
        try:
            low, high = float(bottom), float(top)
        except ValueError:
            raise MeasureError(f"band {code} has a value that is not a number") from None
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
            raise MeasureError(f"band {code} has no frequency")
        if int(code) in table:
            raise MeasureError(f"band {code} is given twice")
        table[int(code)] = (low, high)
    if sorted(table) != list(range(bands)):
        raise MeasureError(f"the log gives bands {sorted(table)}, not 0 to {bands - 1}")
    return table


def band_figures(table):
    """Lowest frequency, highest frequency, and the least overlap of neighbouring bands in % of the upper one's bottom."""
    codes = sorted(table)
    for code in codes:
        if table[code][1] <= table[code][0]:
            raise MeasureError(f"band {code} runs backwards over VI")
    overlaps = [100 * (table[code][1] - table[code + 1][0]) / table[code + 1][0] for code in codes[:-1]]
    return {
        "f_lo_ghz": min(low for low, _ in table.values()),
        "f_hi_ghz": max(high for _, high in table.values()),
        "overlap_pct": min(overlaps),
    }


def clamped_max(text):
    found = CLAMP.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the log gives {len(found)} clamped maxima, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError("the clamped maximum is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError("the clamped maximum is not a frequency")
    return value


# first cycles on transistors

def cycle_counts(reference, feedback, cycles=10):
    """Feedback rising edges in each of the first cycles reference cycles.

    A cycle spans its reference edge from the midpoint with the edge before to the midpoint with the edge after,
    and the first one reaches back by half its own spacing.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < cycles + 1:
        raise MeasureError(f"only {reference.size} reference edges, fewer than {cycles + 1}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) < 0):
        raise MeasureError("the edges are not in time order")
    middles = (reference[:cycles] + reference[1:cycles + 1]) / 2
    bounds = np.concatenate([[reference[0] - (reference[1] - reference[0]) / 2], middles])
    return np.diff(np.searchsorted(feedback, bounds, side="left"))


def count_slips(reference, feedback, cycles=10):
    """Reference cycles among the first cycles in which the feedback gives other than exactly one rising edge."""
    return int(np.count_nonzero(cycle_counts(reference, feedback, cycles) != 1))


def correction_pct(errors, cycles=10, least_start=20e-12):
    """Share of the start error removed after cycles reference cycles, in %.

    The figure is 100 (1 - |e[cycles]| / |e[0]|), so an error that has grown, the mark of a correction of the
    wrong sign, reads negative, and so does an overshoot past the start error.
    """
    errors = np.asarray(errors, float)
    if errors.size < cycles + 1:
        raise MeasureError(f"only {errors.size} edge errors, fewer than {cycles + 1}")
    if not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError("an edge error is not a number")
    if abs(errors[0]) < least_start:
        raise MeasureError(f"the start error is {errors[0] * 1e12:.2f} ps, less than {least_start * 1e12:.0f} ps")
    return float(100 * (1 - abs(errors[cycles]) / abs(errors[0])))


# ring frequency and model agreement

def frequency_offset(edges, target_hz, start, stop, least_edges=4):
    """The ring's fractional frequency offset from target_hz, from its rising edges between start and stop."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least_edges:
        raise MeasureError(f"{inside.size} ring edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"fewer than {least_edges}")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("the ring edges are not in time order")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float(frequency / target_hz - 1)


def step_error_pct(transistor, model, step=50e-12, least_cycles=30):
    """Largest difference of the model's edge errors from the transistor run's, cycle by cycle, in % of step."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError(f"the transistor run gives {transistor.size} edge errors and the model {model.size}")
    if transistor.size < least_cycles:
        raise MeasureError(f"only {transistor.size} reference cycles, fewer than {least_cycles}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("an edge error is not a number")
    return float(100 * np.max(np.abs(transistor - model)) / step)


# ------------------------------------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------------------------------------

ANALYSIS = re.compile(r"^Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)


def analysis_seconds(text):
    """Sum of ngspice's CPU analysis times (rusage time) in a run log, one line for each circuit run."""
    found = ANALYSIS.findall(text)
    if not found:
        raise MeasureError("the log gives no analysis time")
    try:
        seconds = [float(value) for value in found]
    except ValueError:
        raise MeasureError("an analysis time is not a number") from None
    if not all(math.isfinite(value) and value >= 0 for value in seconds):
        raise MeasureError("an analysis time is not a duration")
    return sum(seconds)


def falling_edges(time, volts, level):
    """Times at which volts crosses level going down, by linear interpolation between samples."""
    return rising_edges(time, -np.asarray(volts, float), -level)


def pulses(time, volts, level):
    """(rise, fall) times of every whole high pulse of a waveform."""
    rises, falls = rising_edges(time, volts, level), falling_edges(time, volts, level)
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            pairs.append((rise, after[0]))
    return np.array(pairs, float).reshape(-1, 2)


def pulse_near(pairs, when, window):
    """The pulse whose rise lies nearest to when, within window either side."""
    if len(pairs) == 0:
        raise MeasureError("the waveform has no pulse")
    distance = np.abs(pairs[:, 0] - when)
    index = int(np.argmin(distance))
    if distance[index] > window:
        raise MeasureError(f"no pulse rises within {window * 1e12:.0f} ps of {when * 1e9:.3f} ns")
    return pairs[index]


def modulus_slips(clock, output, switches, first_modulus, start, settle=2, least=4):
    """Wrong output periods of a divider whose modulus input toggles between 8 and 7 at each switch time.

    clock and output hold rising-edge times, switches the times at which the modulus input changes, and
    first_modulus is in force before the first switch. Every output period, from one output edge to the next,
    must span exactly the modulus in clock edges. Periods that begin before start are skipped. The settle
    periods that end first after a switch may span 7 or 8, because the divider reads its modulus once a cycle.
    Returns the wrong periods at 8, the wrong periods at 7, and those around the switches that span neither.
    """
    if first_modulus not in (7, 8):
        raise MeasureError(f"modulus {first_modulus} is neither 7 nor 8")
    clock = np.asarray(clock, float)
    output = np.asarray(output, float)
    switches = np.sort(np.asarray(switches, float))
    output = output[output >= start]
    if output.size < 2:
        raise MeasureError("the divider output has fewer than two edges after its start")
    if clock.size == 0 or clock[0] > output[0] or clock[-1] < output[-1]:
        raise MeasureError("the clock edges do not span the output edges")
    counts = np.diff(np.searchsorted(clock, output))
    begins, ends = output[:-1], output[1:]
    stretch = np.searchsorted(switches, begins)
    modulus = np.where(stretch % 2 == 0, first_modulus, 15 - first_modulus)
    around = np.zeros(counts.size, bool)
    for switch in switches:
        first = int(np.searchsorted(ends, switch))
        around[first:first + settle] = True
    for number in range(switches.size + 1):
        judged = int(np.sum(~around & (stretch == number)))
        if judged < least:
            raise MeasureError(f"stretch {number} holds {judged} whole periods, fewer than {least}")
    wrong = ~around & (counts != modulus)
    return (int(np.sum(wrong & (modulus == 8))), int(np.sum(wrong & (modulus == 7))),
            int(np.sum(around & (counts != 7) & (counts != 8))))


def settle_time(time, volts, start, tolerance, final_from):
    """Time from start until volts last leaves final +- tolerance, the final value being its mean from final_from on.

    The final stretch must lie inside the band itself, else the waveform has not settled and no figure is given.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    tail = time >= final_from
    if np.sum(tail) < 2 or time[0] > start:
        raise MeasureError("the waveform does not cover its start and final stretch")
    final = float(np.mean(volts[tail]))
    outside = np.abs(volts - final) > tolerance
    if np.any(outside & tail):
        raise MeasureError("the waveform is still moving in its final stretch")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0, final
    last = late[-1]
    return float(time[min(last + 1, time.size - 1)] - start), final


def duty_cycles(time, volts, level, cycles):
    """High time over period, in %, of each of the last whole cycles of a clock, rising edge to rising edge."""
    rises, falls = rising_edges(time, volts, level), falling_edges(time, volts, level)
    if rises.size < cycles + 1:
        raise MeasureError(f"the clock has {rises.size} rising edges, fewer than {cycles + 1}")
    duties = []
    for begin, end in zip(rises[-cycles - 1:-1], rises[-cycles:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"the cycle from {begin * 1e9:.3f} ns has {inside.size} falling edges")
        duties.append(100 * (inside[0] - begin) / (end - begin))
    return np.array(duties)


def pfd_cycles(time, waves, level, window=150e-12):
    """Each reference cycle of a PFD bench: edge error, UP and DN widths, their overlap, and the output skews.

    waves holds ref, fb, up, upb, dn and dnb. UP is taken as the pulse rising nearest each REF edge and DN the
    pulse nearest each FB edge, and UPB and DNB as the low pulses nearest those. A skew is the complementary
    output's edge less the true output's (UPB fall less UP rise, and so on), so a late UPB reads positive.
    """
    ref_edges = rising_edges(time, waves["ref"], level)
    fb_edges = rising_edges(time, waves["fb"], level)
    if ref_edges.size == 0 or ref_edges.size != fb_edges.size:
        raise MeasureError(f"{ref_edges.size} REF edges against {fb_edges.size} FB edges")
    up = pulses(time, waves["up"], level)
    dn = pulses(time, waves["dn"], level)
    upb = pulses(time, -np.asarray(waves["upb"], float), -level)
    dnb = pulses(time, -np.asarray(waves["dnb"], float), -level)
    rows = []
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        up_rise, up_fall = pulse_near(up, ref_edge, window)
        dn_rise, dn_fall = pulse_near(dn, fb_edge, window)
        upb_fall, upb_rise = pulse_near(upb, up_rise, window)
        dnb_fall, dnb_rise = pulse_near(dnb, dn_rise, window)
        rows.append({
            "error": fb_edge - ref_edge,
            "up": up_fall - up_rise,
            "dn": dn_fall - dn_rise,
            "overlap": min(up_fall, dn_fall) - max(up_rise, dn_rise),
            "skews": (upb_fall - up_rise, upb_rise - up_fall, dnb_fall - dn_rise, dnb_rise - dn_fall),
        })
    return rows


def pfd_figures(rows, aligned, late, early, small_late, small_early):
    """Reset width and offset at zero error, small-error gain of either sign, and the worst output skew, in ps.

    The gain is the change of the net pulse (UP width less DN width) over the change of edge error from the
    aligned cycle, so 1 means no dead zone and a static offset drops out. UP's skews are read on the late
    cycle and DN's on the early one, where each pulse is wide.
    """
    def net(row):
        return row["up"] - row["dn"]

    def gain(row):
        step = row["error"] - rows[aligned]["error"]
        if abs(step) < 0.2e-12:
            raise MeasureError("a small-error cycle has no edge error against the aligned cycle")
        return (net(row) - net(rows[aligned])) / step

    skews = rows[late]["skews"][:2] + rows[early]["skews"][2:]
    return {
        "reset_ps": rows[aligned]["overlap"] * 1e12,
        "offset_ps": net(rows[aligned]) * 1e12,
        "gain_late": gain(rows[small_late]),
        "gain_early": gain(rows[small_early]),
        "skew_ps": max(abs(skew) for skew in skews) * 1e12,
    }


# ------------------------------------------------------------------------------------------------------------
# Model bench: ring windows, pump currents, filter values, power
# ------------------------------------------------------------------------------------------------------------

def crossings(time, volts, level=0.0):
    """Times at which volts crosses level either way, in order."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    return np.sort(np.concatenate([rising_edges(time, volts, level), rising_edges(time, -volts, -level)]))


def window_frequency(time, differential, start, stop, least=2):
    """Frequency of a differential clock from its zero crossings inside [start, stop]."""
    found = crossings(time, differential)
    found = found[(found >= start) & (found <= stop)]
    if found.size < least:
        raise MeasureError(f"{found.size} crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, fewer than {least}")
    return (found.size - 1) / (2 * (found[-1] - found[0]))


def divides_by_two(time, ring, output, start, stop, tolerance=0.1):
    """Whether every half-period of the divider's output inside [start, stop] is one ring period.

    None when the window holds under four ring periods, too short to judge. Otherwise at least three output
    crossings must fall inside it, so a stalled divider never passes.
    """
    period = 1 / window_frequency(time, ring, start, stop)
    if stop - start < 4 * period:
        return None
    found = crossings(time, output)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 3:
        return False
    return bool(np.all(np.abs(np.diff(found) / period - 1) <= tolerance))


def window_mean(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    # A run's last time point can fall a rounding error short of its stop time.
    slack = 1e-15
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def pulse_overlap(time, up, down, level, start, stop):
    """Time within [start, stop] during which both pulses are above level."""
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the overlap window holds no samples")
    both = np.minimum(np.asarray(up, float), np.asarray(down, float))[inside] - level
    rises = rising_edges(time[inside], both, 0.0)
    falls = rising_edges(time[inside], -both, 0.0)
    if both[0] > 0 or both[-1] > 0:
        raise MeasureError("UP and DN are both high at an end of the overlap window")
    if rises.size != falls.size:
        raise MeasureError("the overlap pulses do not pair up")
    return float(np.sum(falls - rises))


# filter values from the netlist

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE number with its scale suffix (21.6k, 77f, 1meg)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def scaled_value(text, scales):
    """A part value written as NUMBER, {NUMBER} or {NUMBER*scale}, with the scale's value applied."""
    value = text.strip()
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1]
    factors = [factor.strip() for factor in value.split("*")]
    if not 1 <= len(factors) <= 2:
        raise MeasureError(f"the value '{text}' is not a number times a scale")
    result = spice_number(factors[0])
    if len(factors) == 2:
        if factors[1].lower() not in scales:
            raise MeasureError(f"the value '{text}' uses '{factors[1]}', which is not {' or '.join(scales)}")
        result *= scales[factors[1].lower()]
    return result


def filter_values(netlist, rscale, cscale):
    """R_P, C_P, C_I and C_M of the filter subcircuit, found by the nets that each part joins."""
    found = re.search(r"(?ims)^\s*\.subckt\s+filter\s+(.*?)$(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise MeasureError("the netlist holds no filter subcircuit")
    ports = [port.lower() for port in found[1].split()]
    if ports[:4] != ["vp", "vi", "vmid", "vss"]:
        raise MeasureError(f"the filter's ports are {' '.join(ports)}, not VP VI VMID VSS")
    wanted = {("r", frozenset(["vp", "vmid"])): "rp_ohm", ("c", frozenset(["vp", "vmid"])): "cp_f",
              ("c", frozenset(["vi", "vss"])): "ci_f", ("c", frozenset(["vmid", "vss"])): "cm_f"}
    scales = {"rscale": rscale, "cscale": cscale}
    values = {}
    for line in found[2].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() not in "rc":
            raise MeasureError(f"the filter line '{line}' is not a resistor or capacitor")
        key = wanted.get((fields[0][0].lower(), frozenset(node.lower() for node in fields[1:3])))
        if key is None:
            raise MeasureError(f"the filter line '{line}' joins nets that the loop model does not know")
        if key in values:
            raise MeasureError(f"the filter has two parts for {key}")
        value = scaled_value(" ".join(fields[3:]), scales)
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the filter line '{line}' has no positive value")
        values[key] = value
    missing = sorted(set(wanted.values()) - set(values))
    if missing:
        raise MeasureError(f"the filter has no part for {', '.join(missing)}")
    return values


# power

def block_power(currents, vdd, blocks):
    """Each block's supply power from its supply source's current (ngspice's sign: negative when sourcing)."""
    missing = [block for block in blocks if block not in currents]
    if missing:
        raise MeasureError(f"no supply current for {', '.join(missing)}")
    power = {}
    for block in blocks:
        current = currents[block]
        if not math.isfinite(current) or current > 1e-9:
            raise MeasureError(f"the {block} supply sinks current ({current:.3g} A)")
        power[block] = -current * vdd
    return power


# ------------------------------------------------------------------------------------------------------------
# Ring start-up bench
# ------------------------------------------------------------------------------------------------------------

START = re.compile(r"^startcase\s+band\s+(\d+)\s+vi\s+(\w+)\s+ramp\s+([01])\s+start_ns\s+(\S+)\s+window_ns\s+(\S+)\s*$", re.M)


def start_cases(text, bands=(0, 7, 8, 15), levels=("low", "mid", "top")):
    """{(band, level, ramp): (start time, window)} in ns, from the start-up bench's case lines.

    A start time of zero or less means that the fifth rise was not found inside the window.
    """
    cases = {}
    for band, level, ramp, start, window in START.findall(text):
        key = (int(band), level, int(ramp))
        try:
            values = (float(start), float(window))
        except ValueError:
            raise MeasureError(f"case {key} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise MeasureError(f"case {key} has no window")
        if key in cases:
            raise MeasureError(f"case {key} is given twice")
        cases[key] = values
    wanted = {(band, level, ramp) for band in bands for level in levels for ramp in (0, 1)}
    missing = sorted(wanted - set(cases))
    if missing:
        raise MeasureError(f"the log has no line for {len(missing)} cases, first {missing[0]}")
    extra = sorted(set(cases) - wanted)
    if extra:
        raise MeasureError(f"the log has cases outside the set, first {extra[0]}")
    return cases


def start_worst(cases):
    """Latest start over the cases in ns. A ring that never starts counts as its window plus 1 ns."""
    if not cases:
        raise MeasureError("no start-up case")
    worst = 0.0
    for start, window in cases.values():
        late = start if 0 < start <= window else window + 1
        worst = max(worst, late)
    return worst


# ------------------------------------------------------------------------------------------------------------
# Ring bench staircase
# ------------------------------------------------------------------------------------------------------------

SCHEDULE = re.compile(r"^ring_schedule\s+vdd\s+(\S+)\s+tlead\s+(\S+)\s+tlevel\s+(\S+)\s+tsettle\s+(\S+)\s+vpstep\s+(\S+)\s*$",
                      re.M)
RING_LEVELS = 6


def ring_schedule(text):
    """Supply, lead time, level time, settling time and VP step from the ring bench's schedule line."""
    found = SCHEDULE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the log gives {len(found)} ring schedules, not one")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise MeasureError("a ring schedule value is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("a ring schedule value is not positive")
    schedule = dict(zip(("vdd", "tlead", "tlevel", "tsettle", "vpstep"), values))
    if schedule["tsettle"] >= schedule["tlevel"]:
        raise MeasureError("the settling time fills the whole level")
    return schedule


def ring_control_levels(vdd):
    """VI of the five staircase levels, from 0.2 V to vdd - 0.2 V in equal steps."""
    return [0.2 + step * (vdd - 0.4) / 4 for step in range(5)]


def ring_windows(schedule, levels=RING_LEVELS):
    """Measuring window of each level: the level's time less its settling time at the start."""
    windows = []
    for level in range(levels):
        start = schedule["tlead"] + level * schedule["tlevel"]
        windows.append((start + schedule["tsettle"], start + schedule["tlevel"]))
    return windows


def ring_frequencies(time, differential, windows, least=3):
    """Frequency in each window from the differential clock's zero crossings, in Hz."""
    found = np.sort(np.concatenate([rising_edges(time, differential, 0.0), rising_edges(time, -np.asarray(differential, float), 0.0)]))
    result = []
    for start, stop in windows:
        inside = found[(found >= start) & (found <= stop)]
        if inside.size < least:
            raise MeasureError(f"{inside.size} crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, fewer than {least}")
        result.append((inside.size - 1) / (2 * (inside[-1] - inside[0])))
    return result


def kvco_at_target(volts, freqs, target):
    """Slope of frequency over control voltage on the segment where the band meets target, or None if it never does."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.size != freqs.size or volts.size < 2:
        raise MeasureError("the control levels and frequencies do not pair up")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the control levels are not in rising order")
    for index in range(volts.size - 1):
        low, high = sorted((freqs[index], freqs[index + 1]))
        if low <= target <= high:
            return float((freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index]))
    return None


def kvco_floor(table, volts, targets):
    """Least Kvco_I over every band and target that the band reaches, with the band and target that set it."""
    worst = None
    for target in targets:
        reached = False
        for band, freqs in sorted(table.items()):
            slope = kvco_at_target(volts, freqs, target)
            if slope is None:
                continue
            reached = True
            if worst is None or slope < worst[0]:
                worst = (slope, band, target)
        if not reached:
            raise MeasureError(f"no band reaches {target:g}")
    return worst


def running_mean(time, values, window, points=20):
    """A waveform resampled on an even grid of window / points and averaged over window, centred.

    The first value is held for the first half window, and the last half window is dropped.

    Trapezoidal integration leaves a step-to-step ringing on the current through a meter source, which this
    removes while keeping anything slower than the window.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time[-1] - time[0] < window:
        raise MeasureError("the waveform is shorter than the averaging window")
    grid = np.arange(time[0], time[-1], window / points)
    even = np.interp(grid, time, values)
    padded = np.pad(even, (points // 2, 0), mode="edge")
    mean = np.convolve(padded, np.ones(points) / points, mode="valid")
    return grid[:mean.size], mean


# ------------------------------------------------------------------------------------------------------------
# Pump bench
# ------------------------------------------------------------------------------------------------------------

PUMP_CASE = re.compile(r"^pumpcase\s+gear\s+([01])\s+vp\s+(-?1|0)\s+point\s+(-?1|0)\s+vi\s+(\S+)\s+ii_up_ua\s+(\S+)"
                       r"\s+ii_dn_ua\s+(\S+)\s+ip_up_ua\s+(\S+)\s+ip_dn_ua\s+(\S+)\s*$", re.M)
PUMP_CASES = [(gear, vp, point) for gear in (0, 1) for vp, point in ((0, -1), (0, 0), (0, 1), (-1, 0), (1, 0))]
HOLD_CASE = re.compile(r"^holdcase\s+hold0\s+([01])\s+vi\s+(\S+)\s+vdd\s+(\S+)\s*$", re.M)


def pump_cases(text):
    """{(gear, vp, point): {ii_up, ii_dn, ip_up, ip_dn}} in uA from the pump bench's case lines.

    VI's points -1, 0 and 1 (0.2 V, vdd/2, vdd - 0.2 V) are run with VP at VMID, and VP's steps -1 and 1
    (0.1 V below and above VMID) with VI at vdd/2, each with GEAR off and on.
    """
    cases = {}
    for gear, vp, point, _, *values in PUMP_CASE.findall(text):
        key = (int(gear), int(vp), int(point))
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"pump case {key} has a value that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise MeasureError(f"pump case {key} has a current that is not positive")
        if key in cases:
            raise MeasureError(f"pump case {key} is given twice")
        cases[key] = dict(zip(("ii_up", "ii_dn", "ip_up", "ip_dn"), numbers))
    if sorted(cases) != sorted(PUMP_CASES):
        raise MeasureError(f"the log gives pump cases {sorted(cases)}, not {sorted(PUMP_CASES)}")
    return cases


def mismatch_pct(up, down):
    """Difference of the up and down currents in % of their mean."""
    return 200 * abs(up - down) / (up + down)


def pump_figures(cases):
    """Worst mismatch of each path over VI's range with GEAR off and on, the same for VP's steps, the currents at
    mid-range, and the gear ratios."""
    figures = {}
    for gear, name in ((0, "off"), (1, "gear")):
        for path in ("p", "i"):
            figures[f"mis_{path}_{name}_pct"] = max(
                mismatch_pct(cases[(gear, 0, point)][f"i{path}_up"], cases[(gear, 0, point)][f"i{path}_dn"])
                for point in (-1, 0, 1))
        figures[f"mis_p_vp_{name}_pct"] = max(
            mismatch_pct(cases[(gear, vp, 0)]["ip_up"], cases[(gear, vp, 0)]["ip_dn"]) for vp in (-1, 1))
    middle, geared = cases[(0, 0, 0)], cases[(1, 0, 0)]
    for path in ("p", "i"):
        figures[f"i{path}_ua"] = (middle[f"i{path}_up"] + middle[f"i{path}_dn"]) / 2
        figures[f"gear_ratio_{path}"] = (geared[f"i{path}_up"] + geared[f"i{path}_dn"]) / 2 / figures[f"i{path}_ua"]
    figures["gear_square_err_pct"] = 100 * abs(figures["gear_ratio_i"] / figures["gear_ratio_p"] ** 2 - 1)
    return figures


def hold_levels(text):
    """VI with hold[1:0] = 10 and 11, and each one's error from 0.2 V and vdd - 0.2 V in mV."""
    found = {}
    for level, volts, supply in HOLD_CASE.findall(text):
        try:
            found[int(level)] = (float(volts), float(supply))
        except ValueError:
            raise MeasureError(f"hold case {level} has a value that is not a number") from None
    if sorted(found) != [0, 1] or len(HOLD_CASE.findall(text)) != 2:
        raise MeasureError("the log does not give exactly one bottom and one top hold level")
    (low, vdd), (high, _) = found[0], found[1]
    if not all(math.isfinite(value) for value in (low, high, vdd)) or vdd <= 0:
        raise MeasureError("a hold level is not a voltage")
    return {"hold_lo_v": low, "hold_hi_v": high,
            "hold_lo_err_mv": 1e3 * abs(low - 0.2), "hold_hi_err_mv": 1e3 * abs(high - (vdd - 0.2))}

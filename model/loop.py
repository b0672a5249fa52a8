# ------------------------------------------------------------------------------------------------------------
# loop.py  Loop transfer, figures and time-domain runs
# ------------------------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.params import BANDS, validate
from model.ring import Ring
from model.sampled import HOLD_CLOSED, HOLD_HIGH, HOLD_LOW, HOLD_PARK, SampledLoop

RATIOS = (7, 8)
SETTLE_BAND_S = 10e-12

# start-up sequence, as the logic runs it
BIAS_CYCLES       = 32
SETTLE_CYCLES     = 16
END_SETTLE_CYCLES = 32
COUNT_CYCLES      = 64
RESULT_CYCLES     = 4      # marker and echo through the two synchronisers
GEAR_CYCLES       = 192
LOCK_LIMIT_S      = 4e-6

# time-domain runs
CONFIRM_CYCLES   = 300
PRELOCK_CYCLES   = 300
RELOCK_LIMIT_S   = 10e-6
GEAR_COUNTS      = tuple(range(0, 256, 8))
START_PHASES     = (0.0, 0.25, 0.5, 0.75)


class ModelError(ValueError):
    """A run that the model can't make with these arguments."""


def target_hz(params, ratio):
    return 2 * ratio / params["tref_s"]


def _check_ratio(ratio):
    if ratio not in RATIOS:
        raise ModelError(f"ratio must be 7 or 8, not {ratio!r}")


def _check_band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ModelError(f"band must be a code from 0 to {BANDS - 1}, not {band!r}")


# ============================================================================================================
# linear loop about an operating point
# ============================================================================================================

def operating_point(params, band, ratio, ring=None):
    """Loop constants where a band meets the ratio's frequency with VP at VMID, or None outside VI's range."""
    params = validate(params)
    _check_ratio(ratio)
    _check_band(band)
    ring = ring or Ring(params)
    f_vco = target_hz(params, ratio)
    vi = ring.solve(band, f_vco)
    if vi is None:
        return None

    tref = params["tref_s"]
    rp, cp, ci = (params["filter"][key] for key in ("rp_ohm", "cp_f", "ci_f"))
    kvco_i = ring.frequency(band, vi)[1]
    kvco_p = ring.kvco_p(band, vi) * ring.vp_slope(band, 0.0)
    ictl = ring.ictl(band, vi)
    ip = params["pump"]["kp"][0] * ictl
    ii = params["pump"]["ki"][0] * ictl
    return {
        "band": band, "ratio": ratio, "vi_v": vi, "f_vco_hz": f_vco, "tref_s": tref,
        "kvco_i_hz_per_v": kvco_i, "kvco_p_hz_per_v": kvco_p, "ip_a": ip, "ii_a": ii,
        "beta_p": kvco_p * ip * rp / f_vco,
        "beta_i": kvco_i * ii * tref / (ci * f_vco),
        "pole": math.exp(-tref / (rp * cp)),
    }


def phase_transfer(beta_p, beta_i, pole, tref, frequency_hz):
    """Closed-loop transfer from reference edge time to feedback edge time at the given frequencies.

    Each PFD sample e_k delivers its charge as a pulse short against Tref, so one cycle's error moves the next
    cycle's feedback edge by the open-loop response
        H(z) = beta_p (1 - a) / (1 - a z^-1) + beta_i / (1 - z^-1),   a = exp(-Tref / R_P C_P),
    where beta_p (1 - a) a^n is the share of the proportional kick that the ring integrates in cycle n, and
    beta_i is the integral path's frequency step times Tref. The closed loop is H / (z - 1 + H). The pulse is
    taken as short against R_P C_P. A pulse much wider than R_P C_P moves its own late feedback edge, which
    the edge-to-edge loop keeps and this transfer does not.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, float) * tref)
    open_loop = beta_p * (1 - pole) / (1 - pole / z) + beta_i / (1 - 1 / z)
    return open_loop / (z - 1 + open_loop)


def closed_loop_poles(beta_p, beta_i, pole):
    """Roots of (z - 1)^2 (z - a) + beta_p (1 - a) z (z - 1) + beta_i z (z - a)."""
    a = pole
    cubic = np.polymul([1, -2, 1], [1, -a])
    cubic = np.polyadd(cubic, beta_p * (1 - a) * np.array([1, -1, 0]))
    cubic = np.polyadd(cubic, beta_i * np.array([1, -a, 0]))
    return np.roots(cubic)


def transfer_figures(beta_p, beta_i, pole, tref):
    """-3 dB bandwidth in Hz and peaking in dB of the phase transfer.

    An unstable loop gives infinity for both. A loop that stays above -3 dB up to half the reference
    frequency gives an infinite bandwidth.
    """
    if np.max(np.abs(closed_loop_poles(beta_p, beta_i, pole))) >= 1.0:
        return math.inf, math.inf
    nyquist = 0.5 / tref

    def gain(f):
        return float(np.abs(phase_transfer(beta_p, beta_i, pole, tref, f)))

    grid = np.geomspace(nyquist * 1e-5, nyquist, 3000)
    magnitude = np.abs(phase_transfer(beta_p, beta_i, pole, tref, grid))
    top = int(np.argmax(magnitude))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    best = minimize_scalar(lambda f: -gain(f), bounds=(low, high), method="bounded",
                           options={"xatol": low * 1e-9})
    peak = max(magnitude[top], -best.fun, 1.0)

    below = np.nonzero(magnitude[top:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        return math.inf, 20 * math.log10(peak)
    index = top + int(below[0])
    bandwidth = brentq(lambda f: gain(f) - 1 / math.sqrt(2), grid[index - 1], grid[index], xtol=1e-6)
    return bandwidth, 20 * math.log10(peak)


def bandwidth_peaking(params, band, ratio):
    """(bandwidth in Hz, peaking in dB) at a band's operating point, or None where the band can't reach."""
    point = operating_point(params, band, ratio)
    if point is None:
        return None
    return transfer_figures(point["beta_p"], point["beta_i"], point["pole"], point["tref_s"])


def loop_figures(params):
    """Least and greatest bandwidth and worst peaking over every band that reaches each ratio."""
    params = validate(params)
    ring = Ring(params)
    rows = []
    bands = {}
    for ratio in RATIOS:
        bands[ratio] = []
        for band in range(BANDS):
            point = operating_point(params, band, ratio, ring)
            if point is None:
                continue
            bandwidth, peaking = transfer_figures(point["beta_p"], point["beta_i"], point["pole"], point["tref_s"])
            bands[ratio].append(band)
            rows.append((ratio, band, bandwidth, peaking, point["beta_p"]))
        if not bands[ratio]:
            raise ModelError(f"no band reaches {target_hz(params, ratio) / 1e9:.2f} GHz with VI inside its range")

    low = min(rows, key=lambda row: row[2])
    high = max(rows, key=lambda row: row[2])
    worst = max(rows, key=lambda row: row[3])
    return {
        "bw_min_mhz": low[2] / 1e6, "bw_min_at": (low[0], low[1]),
        "bw_max_mhz": high[2] / 1e6, "bw_max_at": (high[0], high[1]),
        "peaking_db": worst[3], "peaking_at": (worst[0], worst[1]),
        "bands": bands,
        "rows": [{"ratio": r, "band": b, "bw_mhz": w / 1e6, "peaking_db": p, "beta_p": g}
                 for r, b, w, p, g in rows],
    }


# ============================================================================================================
# edge errors
# ============================================================================================================

def edge_errors(edges, tref, cycles, first=0):
    """For reference edges first .. first + cycles - 1 (at k Tref), the nearest feedback edge's error."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise ModelError("the feedback gave no edge")
    reference = tref * np.arange(first, first + cycles)
    place = np.clip(np.searchsorted(edges, reference), 1, max(1, edges.size - 1))
    before = edges[place - 1]
    after = edges[np.minimum(place, edges.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def _run_cycles(loop, first, count):
    tref = loop.tref
    for k in range(first, first + count):
        loop.reference_edge()
        loop.run_until((k + 1) * tref)


def step_errors(params, band, ratio, start_error_s, freq_offset, cycles):
    """Edge errors of the closed loop from a phase error and a fractional frequency offset, one per cycle.

    params may be a set for the step alone, holding the band's ring table and no power."""
    params = validate(params, step_only=True)
    _check_ratio(ratio)
    _check_band(band)
    tref = params["tref_s"]
    for name, value in (("start_error_s", start_error_s), ("freq_offset", freq_offset)):
        if not math.isfinite(value):
            raise ModelError(f"{name} must be finite")
    if abs(start_error_s) >= tref / 2:
        raise ModelError(f"start_error_s {start_error_s:g} s is not within half a reference period")
    if int(cycles) != cycles or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, not {cycles!r}")

    ring = Ring(params)
    vi = ring.solve(band, target_hz(params, ratio) * (1 + freq_offset))
    if vi is None:
        raise ModelError(f"band {band} can't run at {1 + freq_offset:.5f} times the target with VI in range")
    loop = SampledLoop(params, ring, ratio, band, vi)
    loop.start_with_edge_at(start_error_s)
    loop.run_until(0.0)
    _run_cycles(loop, 0, int(cycles))
    return edge_errors(loop.edges, tref, int(cycles))


def _settle_time(errors, tref):
    """Time from the first error listed until the error stays within the settle band, or None."""
    outside = np.nonzero(np.abs(errors) > SETTLE_BAND_S)[0]
    last = int(outside[-1]) if outside.size else -1
    if errors.size - 1 - last < CONFIRM_CYCLES:
        return None
    return (last + 1) * tref


def _run_to_settle(loop, first, limit_cycles):
    """Run the closed loop from reference edge first until it holds the settle band for CONFIRM_CYCLES."""
    tref = loop.tref
    done = 0
    while done < limit_cycles:
        chunk = min(50, limit_cycles - done)
        _run_cycles(loop, first + done, chunk)
        done += chunk
        if done > CONFIRM_CYCLES:
            settled = _settle_time(edge_errors(loop.edges, tref, done - 1, first), tref)
            if settled is not None:
                return settled
    return None


# ============================================================================================================
# start-up sequence
# ============================================================================================================

def _count(loop, cycle, band, hold, settle=SETTLE_CYCLES):
    """Settle, then count feedback edges over 64 cycles in a window that opens and closes on REF's falling edge."""
    tref = loop.tref
    loop.set_controls(band=band, hold=hold)
    start = len(loop.edges)
    _run_cycles(loop, cycle, settle + COUNT_CYCLES + RESULT_CYCLES)
    opens = (cycle + settle + 0.5) * tref
    closes = opens + COUNT_CYCLES * tref
    count = sum(1 for t in loop.edges[start:] if opens <= t < closes)
    return count, cycle + settle + COUNT_CYCLES + RESULT_CYCLES


def start_up(params, ratio, start_phase=0.0, ring=None):
    """The logic's start-up as the model runs it, up to the loop closing.

    Bias for 32 cycles, then a binary search of four counts with VI parked at VMID, where a bit is kept
    while the count is at most the expected 64. The trials have already counted the final code and its upper
    neighbour, so the nearer of the two is kept without a new count, except at code 0, which gets a fifth count.
    A search that ends at code 0 too fast or at code 15 too slow counts again with VI at the far end of its
    range, and fails if that count is still on the wrong side. Returns the band, the counts, cal_fail, and the
    loop with the cycle at which it closes.
    """
    ring = ring or Ring(params)
    loop = SampledLoop(params, ring, ratio, 0, params["vmid_v"])
    loop.theta = start_phase * 2 * ratio
    loop.set_controls(hold=HOLD_PARK, gear=0, pd=0)
    expected = COUNT_CYCLES
    _run_cycles(loop, 0, BIAS_CYCLES)
    cycle = BIAS_CYCLES
    counts = {}
    record = []

    def count(band, hold=HOLD_PARK, settle=SETTLE_CYCLES):
        nonlocal cycle
        value, cycle = _count(loop, cycle, band, hold, settle)
        record.append((band, {HOLD_PARK: "vmid", HOLD_LOW: "low", HOLD_HIGH: "high"}[hold], value))
        return value

    def nearer(lower):
        return lower + 1 if counts[lower + 1] - expected < expected - counts[lower] else lower

    # binary search
    code = 0
    for bit in (8, 4, 2, 1):
        counts[code | bit] = count(code | bit)
        if counts[code | bit] <= expected:
            code |= bit

    # nearer neighbour, and the far end of VI at either end of the bands
    cal_fail = False
    if code == 0:
        counts[0] = count(0)
        if counts[0] > expected:
            cal_fail = count(0, HOLD_LOW, END_SETTLE_CYCLES) > expected
        else:
            code = nearer(0)
    elif code == BANDS - 1:
        if counts[code] < expected:
            cal_fail = count(code, HOLD_HIGH, END_SETTLE_CYCLES) < expected
    else:
        code = nearer(code)

    loop.set_controls(band=code)
    return {"band": code, "counts": record, "cal_fail": cal_fail, "loop": loop, "cycle": cycle}


def band_search(params, ratio):
    """The band code that the start-up search stores for a ratio, and whether it failed."""
    params = validate(params)
    _check_ratio(ratio)
    result = start_up(params, ratio)
    return {"band": result["band"], "cal_fail": result["cal_fail"], "counts": result["counts"]}


def coldstart_us(params, ratios=RATIOS, phases=START_PHASES):
    """Worst time from reset to the phase error staying within 10 ps, over both ratios and start phases."""
    params = validate(params)
    ring = Ring(params)
    tref = params["tref_s"]
    runs = []
    for ratio in ratios:
        _check_ratio(ratio)
        for phase in phases:
            result = start_up(params, ratio, phase, ring)
            time_us = math.inf
            if not result["cal_fail"]:
                loop, cycle = result["loop"], result["cycle"]
                loop.set_controls(hold=HOLD_CLOSED)
                settled = _run_to_settle(loop, cycle, int(LOCK_LIMIT_S / tref))
                if settled is not None:
                    time_us = (cycle * tref + settled) * 1e6
            runs.append({"ratio": ratio, "start_phase": phase, "band": result["band"],
                         "cal_fail": result["cal_fail"], "coldstart_us": time_us})
    worst = max(runs, key=lambda run: run["coldstart_us"])
    return {"coldstart_us": worst["coldstart_us"], "worst": worst, "runs": runs}


# ============================================================================================================
# ratio switch
# ============================================================================================================

def _locked(params, ring, ratio, band):
    point = operating_point(params, band, ratio, ring)
    if point is None:
        raise ModelError(f"stored band {band} can't reach ratio {ratio}'s frequency with VI inside its range")
    loop = SampledLoop(params, ring, ratio, band, point["vi_v"])
    loop.start_with_edge_at(0.0)
    loop.run_until(0.0)
    _run_cycles(loop, 0, PRELOCK_CYCLES)
    return loop


def relock_ns(params, bands=None, park_cycles=None, gear_counts=(GEAR_CYCLES,)):
    """Worst relock time of 7 to 8 and 8 to 7, at the GEAR count that makes it least.

    The loop is locked at one ratio with its stored band. At one reference edge the divider takes the other
    ratio, the band takes that ratio's stored code and GEAR is raised for the given count of cycles, while
    the loop stays closed and VI is kept. This is the logic's switch, and its one GEAR count is the default.
    With park_cycles set, the pumps stop instead and VI is parked at VMID on the old band for that many
    cycles before the loop closes on the new band. The time runs from the switch until the error stays within
    10 ps. Stored bands come from the start-up search unless given.
    """
    params = validate(params)
    ring = Ring(params)
    tref = params["tref_s"]
    if bands is None:
        bands = {}
        for ratio in RATIOS:
            result = start_up(params, ratio, ring=ring)
            if result["cal_fail"]:
                raise ModelError(f"the band search fails at ratio {ratio}, so there is no stored band")
            bands[ratio] = result["band"]
    for ratio in RATIOS:
        _check_band(bands[ratio])
    park = park_cycles or 0

    limit = int(RELOCK_LIMIT_S / tref)
    locked = {ratio: _locked(params, ring, ratio, bands[ratio]) for ratio in RATIOS}
    table = {}
    for gear_cycles in gear_counts:
        times = {}
        for old, new in ((7, 8), (8, 7)):
            loop = locked[old].copy()
            first = PRELOCK_CYCLES
            loop.set_controls(ratio=new)
            if park_cycles is not None:
                loop.set_controls(hold=HOLD_PARK)
                _run_cycles(loop, first, park)
                loop.set_controls(hold=HOLD_CLOSED)
            loop.set_controls(band=bands[new], gear=1 if gear_cycles else 0)
            _run_cycles(loop, first + park, gear_cycles)
            loop.set_controls(gear=0)

            done = park + gear_cycles
            rest = _run_to_settle(loop, first + done, limit - done)
            times[(old, new)] = math.inf
            if rest is not None:
                errors = edge_errors(loop.edges, tref, done + int(round(rest / tref)) + CONFIRM_CYCLES, first)
                settled = _settle_time(errors, tref)
                if settled is not None:
                    times[(old, new)] = settled * 1e9
        table[gear_cycles] = times

    best = min(table, key=lambda g: (max(table[g].values()), g))
    return {
        "relock_ns": max(table[best].values()),
        "gear_cycles": best,
        "by_direction": {f"{old}to{new}": value for (old, new), value in table[best].items()},
        "bands": dict(bands),
        "park_cycles": park_cycles,
        "by_gear": {g: max(times.values()) for g, times in table.items()},
    }

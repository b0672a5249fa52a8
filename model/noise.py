# ------------------------------------------------------------------------------------------------------------
# noise.py  Random jitter and reference spur through the loop
# ------------------------------------------------------------------------------------------------------------
import math

import numpy as np

BOLTZMANN   = 1.380649e-23
JITTER_BAND = (1e6, 150e6)
GRID_POINTS = 600
SOURCES     = ("ring", "control", "bias", "filter", "pump", "pfd", "buffer", "reference")

# The specification gives no reference noise, so a flat floor of -150 dBc/Hz at 300 MHz is assumed.
REFERENCE_FLOOR_DBC = -150.0


class NoiseError(ValueError):
    """Noise or ripple inputs that are missing, garbled or out of range."""


# ============================================================================================================
# input checks
# ============================================================================================================

def _array(node, key, where, positive=False, least=2):
    try:
        values = np.asarray(node[key], float)
    except KeyError:
        raise NoiseError(f"{where} is missing {key}") from None
    except (TypeError, ValueError):
        raise NoiseError(f"{where}.{key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < least:
        raise NoiseError(f"{where}.{key} holds {values.size} values, fewer than {least}")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{where}.{key} holds values that are not finite")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{where}.{key} holds values that are not positive")
    return values


def _number(node, key, where, low=-math.inf, high=math.inf):
    try:
        value = node[key]
    except KeyError:
        raise NoiseError(f"{where} is missing {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{where}.{key} is not a finite number")
    if not low <= value <= high:
        raise NoiseError(f"{where}.{key} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def _spectrum(node, where, key="a2_per_hz"):
    frequency = _array(node, "f_hz", where, positive=True)
    density = _array(node, key, where)
    if density.size != frequency.size:
        raise NoiseError(f"{where} holds {density.size} densities for {frequency.size} frequencies")
    if np.any(density < 0):
        raise NoiseError(f"{where}.{key} holds a negative density")
    return frequency, density


# ============================================================================================================
# spectra and sensitivities
# ============================================================================================================

def split_spectrum(frequency, density, offsets):
    """A noise density as its white floor and the excess over it, read at the given offsets.

    The floor is the density at the highest frequency measured, and the excess (flicker and any slow part) is
    interpolated linearly in log frequency, so no form is assumed for it. Returns (floor, excess at offsets).
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a noise spectrum needs two or more points at rising frequencies")
    offsets = np.asarray(offsets, float)
    if offsets.min() < frequency[0] * (1 - 1e-9) or offsets.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError("a noise spectrum does not span the offsets asked for")
    floor = float(density[-1])
    excess = np.maximum(density - floor, 0.0)
    return floor, np.interp(np.log(offsets), np.log(frequency), excess)


def periodic(phases, values, grid):
    """A quantity sampled at phases (0 to 1, any order), read on grid by periodic linear interpolation."""
    phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(grid, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def cycle_rate(phases, sensitivity, noise_phases, floors, excess, points=256):
    """Slow part of the excess-time rate of a node whose noise and sensitivity both move over the cycle.

    With h(x) the delay a unit charge causes at phase x (s/C), and the node's noise current W(x) + E(x, f),
    white floor and excess, the excess time grows as dt/dt = h i, whose density at offset f is
        mean(h^2 W) + mean(h sqrt(E(f)))^2,
    because the white part at every harmonic folds down while the slow part moves with the cycle's mean.
    excess holds one row of offsets for each noise phase. Returns the rate at each offset (1/Hz).
    """
    grid = (np.arange(points) + 0.5) / points
    h = periodic(phases, sensitivity, grid)
    white = periodic(noise_phases, floors, grid)
    excess = np.asarray(excess, float)
    slow = np.array([periodic(noise_phases, np.sqrt(column), grid) for column in excess.T])
    return float(np.mean(h * h * white)) + np.mean(h[None, :] * slow, axis=1) ** 2


def excess_time_psd(frequency, rate):
    """Density of the ring's excess time (s^2/Hz), free running, from its rate's density."""
    return np.asarray(rate, float) / (2 * np.pi * np.asarray(frequency, float)) ** 2


# ============================================================================================================
# loop transfers
# ============================================================================================================

def loop_transfers(beta_p, beta_i, pole, tref, frequency):
    """Transfers to the output edge time from each place where noise enters the sampled loop.

    With H_P = beta_p (1 - a) / (1 - a z^-1), H_I = beta_i / (1 - z^-1) and D = z - 1 + H_P + H_I:
        reference and PFD edge time    H / D
        proportional pump, as time     H_P / D
        integral pump, as time         H_I / D
        ring excess time               (z - 1) / D
    """
    z = np.exp(2j * np.pi * np.asarray(frequency, float) * tref)
    h_p = beta_p * (1 - pole) / (1 - pole / z)
    h_i = beta_i / (1 - 1 / z)
    d = z - 1 + h_p + h_i
    return {"reference": (h_p + h_i) / d, "pump_p": h_p / d, "pump_i": h_i / d, "ring": (z - 1) / d}


def integrate_rms(frequency, density, band=JITTER_BAND):
    """Root of the integral of a one-sided density over band, trapezoidal on the given points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the density does not span the integration band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(float(np.trapezoid(density[inside], frequency[inside])))


# ============================================================================================================
# jitter budget
# ============================================================================================================

def source_densities(noise, point, filter_values, temp_c, frequency):
    """Output excess-time density (s^2/Hz) of each source at the given offsets, before the loop acts.

    Ring-side sources are given as the ring's excess time, loop-side sources as an equivalent edge time at the
    PFD, and the phase buffer as the output edge time. noise holds the bench's measurements (see
    benches/noise.py), and point the loop's operating point.
    """
    frequency = np.asarray(frequency, float)
    tref, f_vco = point["tref_s"], point["f_vco_hz"]
    ring = _node(noise, "ring", "noise")
    out = {}

    # ring stages, every node alike
    kicks = _node(ring, "sensitivity", "noise.ring")
    p1 = _node(kicks, "p1", "noise.ring.sensitivity")
    phases = _array(p1, "phase", "noise.ring.sensitivity.p1", least=8)
    sensitivity = _array(p1, "s_per_c", "noise.ring.sensitivity.p1", least=8)
    if phases.size != sensitivity.size:
        raise NoiseError("noise.ring.sensitivity.p1 holds unequal phase and sensitivity lists")
    points = ring.get("noise_p1")
    if not isinstance(points, list) or len(points) < 4:
        raise NoiseError("noise.ring.noise_p1 must list four or more bias points")
    parts = [split_spectrum(*_spectrum(entry, f"noise.ring.noise_p1[{n}]"), frequency)
             for n, entry in enumerate(points)]
    noise_phases = [_number(entry, "phase", f"noise.ring.noise_p1[{n}]", 0, 1) for n, entry in enumerate(points)]
    rate = cycle_rate(phases, sensitivity, noise_phases, [floor for floor, _ in parts],
                      np.array([excess for _, excess in parts]))
    nodes = _number(ring, "nodes", "noise.ring", 1, 64)
    out["ring"] = nodes * excess_time_psd(frequency, rate)

    # control nets, split into the bias cell's share and the rest
    out["control"] = np.zeros_like(frequency)
    out["bias"] = np.zeros_like(frequency)
    for net in ("ctl", "vbn"):
        kick = _node(kicks, net, "noise.ring.sensitivity")
        h = _array(kick, "s_per_c", f"noise.ring.sensitivity.{net}")
        spectrum = _node(ring, f"noise_{net}", "noise.ring")
        f_net, density = _spectrum(spectrum, f"noise.ring.noise_{net}")
        share = _array(spectrum, "bias_share", f"noise.ring.noise_{net}")
        if share.size != f_net.size or np.any(share < 0) or np.any(share > 1 + 1e-6):
            raise NoiseError(f"noise.ring.noise_{net}.bias_share must give a share from 0 to 1 at each frequency")
        for name, part in (("bias", density * share), ("control", density * (1 - share))):
            floor, excess = split_spectrum(f_net, part, frequency)
            out[name] = out[name] + excess_time_psd(frequency, np.mean(h * h) * floor + np.mean(h) ** 2 * excess)

    # R_P's thermal noise on VP
    rp, cp = filter_values["rp_ohm"], filter_values["cp_f"]
    kelvin = temp_c + 273.15
    vp = 4 * BOLTZMANN * kelvin * rp / (1 + (2 * np.pi * frequency * rp * cp) ** 2)
    out["filter"] = point["kvco_p_hz_per_v"] ** 2 * vp / f_vco ** 2 / (2 * np.pi * frequency) ** 2

    # pumps, on only for the reset overlap of each cycle
    pump = _node(noise, "pump", "noise")
    on = _number(pump, "on_s", "noise.pump", 0, tref)
    duty = on / tref
    for path, current in (("p", point["ip_a"]), ("i", point["ii_a"])):
        floor, excess = split_spectrum(*_spectrum(_node(pump, path, "noise.pump"), f"noise.pump.{path}"), frequency)
        average = duty * floor + duty ** 2 * excess
        out[f"pump_{path}"] = average * (tref / current) ** 2

    # detector: each input's edge jitter from its input-referred noise, both inputs every cycle
    pfd = _node(noise, "pfd", "noise")
    f_pfd, volts = _spectrum(pfd, "noise.pfd", "v2_per_hz")
    slew = _number(pfd, "slew_v_per_s", "noise.pfd", 1e6)
    reach = _number(pfd, "bandwidth_hz", "noise.pfd", JITTER_BAND[0], f_pfd[-1])
    inside = (f_pfd >= JITTER_BAND[0]) & (f_pfd <= reach)
    if np.count_nonzero(inside) < 2:
        raise NoiseError("the detector's noise holds under two points inside its bandwidth")
    edge = math.sqrt(float(np.trapezoid(volts[inside], f_pfd[inside]))) / slew
    out["pfd"] = np.full_like(frequency, 4 * edge ** 2 * tref)

    # phase buffer, outside the loop: its slow noise at each offset, and the rest folded flat by the edge rate
    buffer = _node(noise, "buffer", "noise")
    f_buffer, volts = _spectrum(buffer, "noise.buffer", "v2_per_hz")
    slew = _number(buffer, "slew_v_per_s", "noise.buffer", 1e6)
    edge_hz = _number(buffer, "edge_hz", "noise.buffer", 1e8, 1e11)
    reach = _number(buffer, "bandwidth_hz", "noise.buffer", edge_hz / 2, f_buffer[-1])
    if frequency.min() < f_buffer[0] or frequency.max() > edge_hz / 2:
        raise NoiseError("the phase buffer's noise does not span the offsets asked for")
    fast = (f_buffer >= edge_hz / 2) & (f_buffer <= reach)
    if np.count_nonzero(fast) < 2:
        raise NoiseError("the phase buffer's noise holds under two points above half its edge rate")
    folded = 2 * float(np.trapezoid(volts[fast], f_buffer[fast])) / edge_hz
    slow = np.interp(np.log(frequency), np.log(f_buffer), volts)
    out["buffer"] = (slow + folded) / slew ** 2

    # reference floor, as edge time
    floor = _number(noise, "reference_dbc_hz", "noise", -250, -60)
    out["reference"] = np.full_like(frequency, 2 * 10 ** (floor / 10) / (2 * np.pi / tref) ** 2)
    return out


def _node(node, key, where):
    if not isinstance(node, dict) or key not in node:
        raise NoiseError(f"{where} is missing {key}")
    return node[key]


def jitter_budget(noise, point, filter_values, temp_c, band=JITTER_BAND, points=GRID_POINTS):
    """Integrated jitter at the outputs, in total and by source, and the closed-loop densities.

    Returns rj_s, each source's rms (s) and share of the variance, and the offsets and densities for a plot.
    """
    frequency = np.geomspace(band[0], band[1], points)
    raw = source_densities(noise, point, filter_values, temp_c, frequency)
    transfer = loop_transfers(point["beta_p"], point["beta_i"], point["pole"], point["tref_s"], frequency)
    transfer["output"] = np.ones_like(frequency)
    paths = {"ring": "ring", "control": "ring", "bias": "ring", "filter": "ring", "pump_p": "pump_p",
             "pump_i": "pump_i", "pfd": "reference", "buffer": "output", "reference": "reference"}
    closed = {name: raw[name] * np.abs(transfer[paths[name]]) ** 2 for name in paths}
    closed["pump"] = closed.pop("pump_p") + closed.pop("pump_i")
    variance = {name: integrate_rms(frequency, closed[name], band) ** 2 for name in SOURCES}
    total = sum(variance.values())
    if not total > 0:
        raise NoiseError("the sources give no jitter")
    return {
        "rj_s": math.sqrt(total),
        "rms_s": {name: math.sqrt(value) for name, value in variance.items()},
        "share": {name: value / total for name, value in variance.items()},
        "f_hz": frequency,
        "density": closed,
    }


# ============================================================================================================
# reference spur
# ============================================================================================================

def locked_pulses(up, down, idle, overlap, tref):
    """UP and DN widths in lock, where the integral pump's net charge over a cycle is zero.

    Both pumps are on for the reset overlap. The pump whose charge falls short is on for longer by the static
    phase offset. up and down are the integral pump's currents (A, up into VI and down out of it), idle its
    current with both off (positive into VI). Returns (UP width, DN width).
    """
    if up <= 0 or down <= 0:
        raise NoiseError("the pump's up and down currents must both be positive")
    net = (up - down) * overlap + idle * tref
    if net < 0:
        return overlap - net / up, overlap
    return overlap, overlap + net / down


def fundamental(up, down, up_width, down_width, tref):
    """Complex amplitude of the first harmonic of a pump's current, pulses ending together at t = 0.

    c1 = 2 / Tref * (I_up integral over UP of e^(-j w t) dt - I_dn integral over DN of e^(-j w t) dt), where
    an integral from -width to 0 is (e^(j w width) - 1) / (j w). A steady idle current has no first harmonic.
    """
    omega = 2 * math.pi / tref

    def window(width):
        return (np.exp(1j * omega * width) - 1) / (1j * omega)

    return 2 / tref * (up * window(up_width) - down * window(down_width))


def spur_dbc(ripple, point, filter_values, division=2):
    """Reference spur at the divided outputs (dBc), worst over the pump operating points, and its parts.

    ripple holds the reset overlap (overlap_s) and, for each VI level, both pumps' up, down and idle currents.
    The first harmonic of each pump's current flows into its filter branch: R_P || C_P to VMID for the
    proportional pump, with C_M under VMID, and C_I for the integral pump. The ring's frequency moves by
    Kvco_P (VP - VMID) + Kvco_I (VI - VMID), a modulation index of that over f_ref, whose sidebands sit at
    index / 2 of the carrier and fall by the division ratio at the outputs.
    """
    tref = point["tref_s"]
    omega = 2 * math.pi / tref
    overlap = _number(ripple, "overlap_s", "ripple", 0, tref / 4)
    levels = ripple.get("levels")
    if not isinstance(levels, list) or not levels:
        raise NoiseError("ripple.levels must list the pump's operating points")
    rp, cp, ci, cm = (filter_values[key] for key in ("rp_ohm", "cp_f", "ci_f", "cm_f"))
    z_p = rp / (1 + 1j * omega * rp * cp)
    rows = []
    for index, level in enumerate(levels):
        where = f"ripple.levels[{index}]"
        currents = {path: {state: _current(level, state, path, where) for state in ("up", "down", "idle")}
                    for path in ("p", "i")}
        i_path = currents["i"]
        up_width, down_width = locked_pulses(i_path["up"], -i_path["down"], i_path["idle"], overlap, tref)
        c_p = fundamental(currents["p"]["up"], -currents["p"]["down"], up_width, down_width, tref)
        c_i = fundamental(i_path["up"], -i_path["down"], up_width, down_width, tref)
        vp = c_p * z_p
        vmid = c_p / (1j * omega * cm)
        vi = c_i / (1j * omega * ci)
        deviation = point["kvco_p_hz_per_v"] * vp + point["kvco_i_hz_per_v"] * (vi - vmid)
        index_vco = abs(deviation) * tref
        rows.append({
            "vi_v": _number(level, "vi_v", where, 0, 2),
            "mismatch_i": (i_path["up"] + i_path["down"]) / ((i_path["up"] - i_path["down"]) / 2),
            "mismatch_p": (currents["p"]["up"] + currents["p"]["down"])
                          / ((currents["p"]["up"] - currents["p"]["down"]) / 2),
            "idle_i_a": i_path["idle"], "idle_p_a": currents["p"]["idle"],
            "offset_s": up_width - down_width,
            "spur_dbc": 20 * math.log10(max(index_vco / (2 * division), 1e-30)),
        })
    worst = max(rows, key=lambda row: row["spur_dbc"])
    return {"spur_dbc": worst["spur_dbc"], "worst": worst, "rows": rows}


def _current(level, state, path, where):
    node = _node(level, state, where)
    return _number(node, path, f"{where}.{state}", -1e-2, 1e-2)

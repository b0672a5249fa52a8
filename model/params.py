# ------------------------------------------------------------------------------------------------------------
# params.py  Loop parameter file reader and checks
# ------------------------------------------------------------------------------------------------------------
import json
import math

BANDS = 16
POWER_KEYS = ("bias", "pfd", "pump", "vco", "div2", "buffers", "div78", "samplers")

TOP_KEYS = ("corner", "ccm", "vdd_v", "temp_c", "tref_s", "source", "filter", "vmid_v", "vi_min_v", "vi_max_v",
            "vp_min_v", "vp_max_v", "ring", "pump", "pfd", "div2", "power_w")
FILTER_KEYS = ("rp_ohm", "cp_f", "ci_f", "cm_f")
BAND_KEYS = ("band", "f_hz", "ictl_a", "kvco_p_hz_per_v", "vp_curve_v")
PUMP_KEYS = ("kp", "ki", "mismatch_p", "mismatch_i", "offset_p_s", "offset_i_s")

# Table ends may sit this far inside or outside VI's range, because the ring bench rounds its sweep points.
VI_END_TOLERANCE = 1e-3


class ParamError(ValueError):
    """A parameter set that is missing a value, garbled, not finite or out of range."""


def _reject_constant(name):
    raise ParamError(f"{name} is not a finite number")


def load(path):
    """Read and check one parameter file, and return the checked set."""
    try:
        with open(path) as file:
            data = json.load(file, parse_constant=_reject_constant)
    except OSError as error:
        raise ParamError(f"can't read {path}: {error}") from None
    except ValueError as error:
        raise ParamError(f"{path} is not a valid parameter file: {error}") from None
    return validate(data, str(path))


def validate(data, where="parameters", step_only=False):
    """Check every key of a parameter set and return a clean copy with floats and bands in code order.

    A set for the step alone (step_only, as the loop bench measures it) may hold any bands that the step needs
    and no power; every other set holds all the bands and the power.
    """
    _keys(data, tuple(key for key in TOP_KEYS if key != "power_w") if step_only else TOP_KEYS, where,
          optional=("power_w",) if step_only else ())

    out = {}
    corner = data["corner"]
    if not isinstance(corner, str) or not corner.strip():
        raise ParamError(f"{where}: corner must be a non-empty name")
    out["corner"] = corner
    source = data["source"]
    if not isinstance(source, str) or not source.strip():
        raise ParamError(f"{where}: source must say what made the set")
    out["source"] = source
    out["ccm"] = _integer(data["ccm"], f"{where}: ccm", 0, 1)

    # supply, temperature and reference
    out["vdd_v"] = _number(data["vdd_v"], f"{where}: vdd_v", 0.5, 1.0)
    out["temp_c"] = _number(data["temp_c"], f"{where}: temp_c", -60.0, 160.0)
    out["tref_s"] = _number(data["tref_s"], f"{where}: tref_s", 1e-10, 1e-7)

    # filter
    node = _keys(data["filter"], FILTER_KEYS, f"{where}: filter")
    out["filter"] = {
        "rp_ohm": _number(node["rp_ohm"], f"{where}: filter.rp_ohm", 1e2, 1e7),
        "cp_f":   _number(node["cp_f"],   f"{where}: filter.cp_f",   1e-16, 1e-10),
        "ci_f":   _number(node["ci_f"],   f"{where}: filter.ci_f",   1e-14, 1e-9),
        "cm_f":   _number(node["cm_f"],   f"{where}: filter.cm_f",   1e-14, 1e-9),
    }

    # control voltages
    vdd = out["vdd_v"]
    out["vi_min_v"] = _number(data["vi_min_v"], f"{where}: vi_min_v", 0.0, vdd)
    out["vi_max_v"] = _number(data["vi_max_v"], f"{where}: vi_max_v", out["vi_min_v"], vdd)
    if out["vi_max_v"] - out["vi_min_v"] < 0.05:
        raise ParamError(f"{where}: VI's range {out['vi_min_v']} to {out['vi_max_v']} V is under 50 mV")
    out["vmid_v"] = _number(data["vmid_v"], f"{where}: vmid_v", out["vi_min_v"], out["vi_max_v"])
    out["vp_min_v"] = _number(data["vp_min_v"], f"{where}: vp_min_v", 0.0, out["vmid_v"] - 0.01)
    out["vp_max_v"] = _number(data["vp_max_v"], f"{where}: vp_max_v", out["vmid_v"] + 0.01, vdd)

    out["ring"] = _ring(data["ring"], out, f"{where}: ring", step_only)

    # pumps, detector and divider
    node = _keys(data["pump"], PUMP_KEYS, f"{where}: pump")
    out["pump"] = {
        "kp": _pair(node["kp"], f"{where}: pump.kp", 1e-3, 100.0),
        "ki": _pair(node["ki"], f"{where}: pump.ki", 1e-4, 100.0),
        "mismatch_p": _number(node["mismatch_p"], f"{where}: pump.mismatch_p", -0.5, 0.5),
        "mismatch_i": _number(node["mismatch_i"], f"{where}: pump.mismatch_i", -0.5, 0.5),
        "offset_p_s": _pair(node["offset_p_s"], f"{where}: pump.offset_p_s", -1e-9, 1e-9),
        "offset_i_s": _pair(node["offset_i_s"], f"{where}: pump.offset_i_s", -1e-9, 1e-9),
    }
    node = _keys(data["pfd"], ("reset_overlap_s",), f"{where}: pfd")
    out["pfd"] = {"reset_overlap_s": _number(node["reset_overlap_s"], f"{where}: pfd.reset_overlap_s", 0.0, 1e-9)}
    node = _keys(data["div2"], ("fmax_hz",), f"{where}: div2")
    out["div2"] = {"fmax_hz": _number(node["fmax_hz"], f"{where}: div2.fmax_hz", 1e8, 1e11)}

    if "power_w" in data:
        node = _keys(data["power_w"], POWER_KEYS, f"{where}: power_w")
        out["power_w"] = {key: _number(node[key], f"{where}: power_w.{key}", 0.0, 1.0) for key in POWER_KEYS}
    return out


# ------------------------------------------------------------------------------------------------------------
# ring table
# ------------------------------------------------------------------------------------------------------------

def _ring(node, out, where, step_only=False):
    node = _keys(node, ("vi_v", "vp_v", "bands"), where)
    vi = _list(node["vi_v"], f"{where}.vi_v", 0.0, out["vdd_v"], least=5)
    if any(b <= a for a, b in zip(vi, vi[1:])):
        raise ParamError(f"{where}.vi_v must rise point by point")
    vp = _list(node["vp_v"], f"{where}.vp_v", -out["vdd_v"], out["vdd_v"], least=3)
    if any(b <= a for a, b in zip(vp, vp[1:])) or not vp[0] < 0 < vp[-1]:
        raise ParamError(f"{where}.vp_v must rise point by point from below VMID to above it")
    if abs(vi[0] - out["vi_min_v"]) > VI_END_TOLERANCE or abs(vi[-1] - out["vi_max_v"]) > VI_END_TOLERANCE:
        raise ParamError(f"{where}.vi_v runs {vi[0]} to {vi[-1]} V, not from vi_min_v to vi_max_v "
                         f"({out['vi_min_v']} to {out['vi_max_v']} V)")

    bands = node["bands"]
    if step_only:
        if not isinstance(bands, list) or not 1 <= len(bands) <= BANDS:
            raise ParamError(f"{where}.bands must list from 1 to {BANDS} bands")
    elif not isinstance(bands, list) or len(bands) != BANDS:
        raise ParamError(f"{where}.bands must list {BANDS} bands")
    table = [None] * BANDS
    for index, entry in enumerate(bands):
        here = f"{where}.bands[{index}]"
        entry = _keys(entry, BAND_KEYS, here)
        code = _integer(entry["band"], f"{here}.band", 0, BANDS - 1)
        if table[code] is not None:
            raise ParamError(f"{here}: band {code} is listed twice")
        f_hz = _list(entry["f_hz"], f"{here}.f_hz", 1e8, 2e10, exactly=len(vi))
        if any(b <= a for a, b in zip(f_hz, f_hz[1:])):
            raise ParamError(f"{here}.f_hz must rise with VI, or the band has no single operating point")
        curve = _list(entry["vp_curve_v"], f"{here}.vp_curve_v", -2.0, 2.0, exactly=len(vp))
        if any(b <= a for a, b in zip(curve, curve[1:])):
            raise ParamError(f"{here}.vp_curve_v must rise with VP")
        table[code] = {
            "band": code,
            "f_hz": f_hz,
            "ictl_a": _list(entry["ictl_a"], f"{here}.ictl_a", 1e-9, 1e-2, exactly=len(vi)),
            "kvco_p_hz_per_v": _list(entry["kvco_p_hz_per_v"], f"{here}.kvco_p_hz_per_v", 1e6, 1e11,
                                     exactly=len(vi)),
            "vp_curve_v": curve,
        }
    return {"vi_v": vi, "vp_v": vp, "bands": [entry for entry in table if entry is not None]}


# ------------------------------------------------------------------------------------------------------------
# value checks
# ------------------------------------------------------------------------------------------------------------

def _keys(node, keys, where, optional=()):
    if not isinstance(node, dict):
        raise ParamError(f"{where} must be an object with keys {', '.join(keys)}")
    missing = [key for key in keys if key not in node]
    if missing:
        raise ParamError(f"{where} is missing {', '.join(missing)}")
    extra = sorted(set(node) - set(keys) - set(optional))
    if extra:
        raise ParamError(f"{where} has unknown keys {', '.join(extra)}")
    return node


def _number(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{where} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{where} is not a finite number")
    if not low <= value <= high:
        raise ParamError(f"{where} = {value:g} is outside {low:g} to {high:g}")
    return value


def _integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamError(f"{where} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ParamError(f"{where} = {value} is outside {low} to {high}")
    return value


def _list(value, where, low, high, least=1, exactly=None):
    if not isinstance(value, list):
        raise ParamError(f"{where} must be a list of numbers")
    if exactly is not None and len(value) != exactly:
        raise ParamError(f"{where} holds {len(value)} values, not {exactly}")
    if len(value) < least:
        raise ParamError(f"{where} holds {len(value)} values, fewer than {least}")
    return [_number(item, f"{where}[{index}]", low, high) for index, item in enumerate(value)]


def _pair(value, where, low, high):
    return _list(value, where + " (gear off, gear on)", low, high, exactly=2)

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

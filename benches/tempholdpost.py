# ------------------------------------------------------------------------------------------------------------
# tempholdpost.py  Band hold over temperature from the temphold runs
# ------------------------------------------------------------------------------------------------------------
import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure

COLD, HOT = -40, 125
TARGETS = {8: 4.8e9, 7: 4.2e9}
VI_MARGIN = 0.2

# The search's edge counter reads 64 over one window at the target.
WINDOW_COUNT = 64

# The deck reads each band from one period of CKP early in its window, which may be the first period or the
# next. Those agree within 0.1 % once the band has settled, where a window that reaches into the next band
# reads about 2 % off.
DECK_TOLERANCE = 5e-3
VI_TOLERANCE = 2e-3

SCHEDULE = re.compile(r"^hold_schedule\s+vdd\s+(\S+)\s+tlead\s+(\S+)\s+tlevel\s+(\S+)\s+tsettle\s+(\S+)"
                      r"\s+tvi\s+(\S+)\s*$", re.M)
SCALES = re.compile(r"^hold_scales\s+rscale\s+(\S+)\s+cscale\s+(\S+)\s*$", re.M)
BAND = re.compile(r"^hold_band\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
PICK = re.compile(r"^hold_pick\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{what} is not finite")
    return value


def whole(text, what, allowed):
    value = number(text, what)
    if value != int(value) or int(value) not in allowed:
        raise measure.MeasureError(f"{what} {text} is not one of {sorted(allowed)}")
    return int(value)


# ------------------------------------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------------------------------------

def schedule(text):
    """Supply, lead time, level time, settling time after a band step and after the VI step, from the deck's
    schedule line."""
    found = SCHEDULE.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the log gives {len(found)} hold schedules, not one")
    values = dict(zip(("vdd", "tlead", "tlevel", "tsettle", "tvi"),
                      (number(value, "a schedule value") for value in found[0])))
    if not all(value > 0 for value in values.values()):
        raise measure.MeasureError("a schedule value is not positive")
    if values["tsettle"] >= values["tlevel"]:
        raise measure.MeasureError("the settling time fills the whole level")
    if values["tvi"] < values["tsettle"]:
        raise measure.MeasureError("the VI step settles for less than a band step")
    return values


def scales(text):
    """rscale and cscale as the run used them, from the deck's line."""
    found = SCALES.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the log gives {len(found)} scale lines, not one")
    values = [number(value, "a scale") for value in found[0]]
    if not all(value > 0 for value in values):
        raise measure.MeasureError("a scale is not positive")
    return tuple(values)


def sweep_table(text):
    """{temperature: the 16 bands' frequencies at VMID (Hz)} as the deck read them for its search."""
    table = {COLD: {}, HOT: {}}
    for celsius, band, freq in BAND.findall(text):
        celsius = whole(celsius, "a sweep temperature", table)
        band = whole(band, "a sweep band", range(16))
        if band in table[celsius]:
            raise measure.MeasureError(f"band {band} at {celsius} C is given twice")
        table[celsius][band] = number(freq, f"band {band} at {celsius} C")
        if not table[celsius][band] > 0:
            raise measure.MeasureError(f"band {band} at {celsius} C has no frequency")
    for celsius, bands in table.items():
        if sorted(bands) != list(range(16)):
            raise measure.MeasureError(f"the log gives bands {sorted(bands)} at {celsius} C, not 0 to 15")
    return {celsius: [bands[code] for code in range(16)] for celsius, bands in table.items()}


def picks(text):
    """{(temperature searched at, ratio): the band codes that the search can store} from the deck's lines."""
    found = {}
    for celsius, ratio, code in PICK.findall(text):
        key = (whole(celsius, "a search temperature", (COLD, HOT)), whole(ratio, "a ratio", TARGETS))
        code = whole(code, "a searched band", range(16))
        if code in found.setdefault(key, set()):
            raise measure.MeasureError(f"band {code} of the search at {key[0]} C for ratio {key[1]} is given twice")
        found[key].add(code)
    wanted = {(celsius, ratio) for celsius in (COLD, HOT) for ratio in TARGETS}
    if set(found) != wanted:
        raise measure.MeasureError(f"the log gives searches {sorted(found)}, not {sorted(wanted)}")
    return found


# ------------------------------------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------------------------------------

def count_choices(freq, target):
    """The edge counts that one window can read for a band at freq: the integers either side of the exact
    figure, or that figure alone where it is whole."""
    exact = WINDOW_COUNT * freq / target
    return sorted({math.floor(exact), math.ceil(exact)})


def nearer(lower, at_lower, at_upper):
    return lower + 1 if at_upper - WINDOW_COUNT < WINDOW_COUNT - at_lower else lower


def search(counts):
    """The code that the search stores, given each band's count over one window at VMID.

    The search counts code 8, then clears or keeps each bit from the top down by whether the count exceeds 64,
    setting the next bit for the next count, and ends on the nearer of the code and its upper neighbour by
    their counts. One that ends on code 0 counts band 0 once more. One that ends on 0 or 15 with the target out
    of reach keeps that code.
    """
    code = 8
    for bit in (3, 2, 1, 0):
        if counts[code] > WINDOW_COUNT:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    if code == 0:
        return 0 if counts[0] > WINDOW_COUNT else nearer(0, counts[0], counts[1])
    if code == 15:
        return 15
    return nearer(code, counts[code], counts[code + 1])


def stored_codes(at_vmid, target):
    """Every code that the search can store for the target, over every count that each band can read."""
    if len(at_vmid) != 16 or not all(freq > 0 for freq in at_vmid):
        raise measure.MeasureError("the search needs a frequency for each of the 16 bands")
    choices = [count_choices(freq, target) for freq in at_vmid]
    return {search(counts) for counts in itertools.product(*choices)}


# ------------------------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------------------------

def sweep_windows(timing):
    """One window a band, each starting tsettle after its band step."""
    start = timing["tlead"]
    return [(start + band * timing["tlevel"] + timing["tsettle"], start + (band + 1) * timing["tlevel"])
            for band in range(16)]


def reach_windows(timing):
    """Windows at VI = 0.2 V and at vdd - 0.2 V, the second starting tvi after the VI step."""
    length = timing["tlevel"] - timing["tsettle"]
    low = timing["tlead"] + timing["tsettle"]
    high = timing["tlead"] + timing["tlevel"] + timing["tvi"]
    return [(low, low + length), (high, high + length)]


def first_period(time, volts, level, start, stop):
    """Frequency from the first full period of one clock after start, which must end by stop."""
    found = measure.crossings(time, volts, level)
    found = found[found >= start]
    if found.size < 3 or found[2] > stop:
        raise measure.MeasureError(f"no full period from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return 1 / (found[2] - found[0])


def check_sweep(data, timing, deck_freqs):
    """The sweep's bands against the deck's own reading, and VI at VMID in every window."""
    time = data[:, 0]
    for band, (start, stop) in enumerate(sweep_windows(timing)):
        freq = first_period(time, data[:, 1], timing["vdd"] / 2, start, stop)
        if abs(freq / deck_freqs[band] - 1) > DECK_TOLERANCE:
            raise measure.MeasureError(f"band {band} reads {freq / 1e9:.4f} GHz, where the deck read "
                                       f"{deck_freqs[band] / 1e9:.4f} GHz")
        offset = measure.window_mean(time, data[:, 3] - data[:, 4], start, stop)
        if abs(offset) > VI_TOLERANCE:
            raise measure.MeasureError(f"VI sits {offset * 1e3:.2f} mV from VMID in band {band}")


def reach_run(data, timing):
    """Ring frequencies (Hz) at the two levels of a check run, with VI read in each window."""
    spans = reach_windows(timing)
    time = data[:, 0]
    freqs = measure.ring_frequencies(time, data[:, 1] - data[:, 2], spans)
    for (start, stop), wanted in zip(spans, (VI_MARGIN, timing["vdd"] - VI_MARGIN)):
        vi = measure.window_mean(time, data[:, 3], start, stop)
        if abs(vi - wanted) > VI_TOLERANCE:
            raise measure.MeasureError(f"VI reads {vi:.4f} V from {start * 1e9:.3f} ns, not {wanted:.4f} V")
    return freqs


# ------------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------------

def reach_margin(low, high, target):
    """How far inside a band's reach the target lies, in % of the target: negative where VI can't reach it."""
    if not low > 0 or not high > 0:
        raise measure.MeasureError("a band end has no frequency")
    if high <= low:
        raise measure.MeasureError("the band runs backwards over VI")
    return 100 * min(high - target, target - low) / target


def worst(margins):
    """The least margin and its case, from {case: margin}."""
    if not margins:
        raise measure.MeasureError("there is no case to judge")
    case = min(margins, key=lambda key: (margins[key], key))
    return margins[case], case


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    timing = schedule(log)
    rscale, cscale = scales(log)
    print(f"run_rscale = {rscale:g}")
    print(f"run_cscale = {cscale:g}")
    table = sweep_table(log)
    chosen = picks(log)

    # sweeps and searches
    for celsius in (COLD, HOT):
        data = measure.read_wrdata(folder / f"hold_sweep_{celsius}.txt", 4)
        check_sweep(data, timing, table[celsius])
        print(f"sweep {celsius} C f_ghz " + " ".join(f"{freq / 1e9:.4f}" for freq in table[celsius]))
        for ratio, target in TARGETS.items():
            codes = stored_codes(table[celsius], target)
            if codes != chosen[(celsius, ratio)]:
                raise measure.MeasureError(f"the deck ran bands {sorted(chosen[(celsius, ratio)])} for the search at "
                                           f"{celsius} C for ratio {ratio}, where it can store {sorted(codes)}")

    # reach at the other end
    margins = {}
    for (celsius, ratio), codes in sorted(chosen.items()):
        held = HOT if celsius == COLD else COLD
        for code in sorted(codes):
            data = measure.read_wrdata(folder / f"hold_check_{celsius}_r{ratio}_b{code}.txt", 4)
            low, high = reach_run(data, timing)
            margin = margins[(ratio, celsius, code)] = reach_margin(low, high, TARGETS[ratio])
            drift = 100 * (table[held][code] / table[celsius][code] - 1)
            print(f"ratio {ratio} band {code} searched at {celsius} C, at {held} C: {low / 1e9:.4f} to "
                  f"{high / 1e9:.4f} GHz, drift at VMID {drift:+.2f} %, margin {margin:.3f} %")
    for ratio in TARGETS:
        least = min(value for (each, _, _), value in margins.items() if each == ratio)
        print(f"hold_margin_r{ratio}_pct = {least:.4f}")
    margin, (ratio, celsius, code) = worst(margins)
    print(f"least margin at ratio {ratio}, band {code} searched at {celsius} C")
    print(f"hold_margin_pct = {margin:.4f}")

    # slow-cold crossing
    data = measure.read_wrdata(folder / "hold_top_cold.txt", 4)
    print(f"f_top_cold_ghz = {reach_run(data, timing)[1] / 1e9:.4f}")
    print(f"cpu_s = {measure.analysis_seconds(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"temphold bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

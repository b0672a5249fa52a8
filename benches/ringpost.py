# ------------------------------------------------------------------------------------------------------------
# ringpost.py  Ring bench figures from its staircase runs
# ------------------------------------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from benches import measure

BANDS = range(16)
TARGETS = (4.8, 4.2)

# The ring copies 1/64 of its control current to ICTL (4 of the ctl diode's 256 fins).
ICTL_RATIO = 64

SUPPLY = re.compile(r"^ring_supply\s+band\s+(\S+)\s+vi\s+(\S+)\s+step\s+(\S+)\s*$", re.M)


def supply_run(text):
    """Band, VI and supply step of the supply runs, from their line in the log."""
    found = SUPPLY.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the log gives {len(found)} supply run lines, not one")
    try:
        band, vi, step = (float(value) for value in found[0])
    except ValueError:
        raise measure.MeasureError("a supply run value is not a number") from None
    if band != int(band) or not 0 <= band <= 15 or not 0 < vi < 1 or not step > 0:
        raise measure.MeasureError(f"the supply runs' band {band}, VI {vi} or step {step} is out of range")
    return int(band), vi, step


def supply_sensitivity(low, high, step):
    """Ring frequency change over supply (Hz/V) from the runs at vdd - step and vdd + step, and their mean."""
    if not low > 0 or not high > 0:
        raise measure.MeasureError("a supply run gave no frequency")
    return (high - low) / (2 * step), (high + low) / 2


def proportional_gain(table, kvco_p, currents, target):
    """Kvco_P times the control current over the frequency (S), at VMID in the band nearest the target (GHz),
    with the band. The loop's beta_p follows this figure times R_P, so it must hold over the corners."""
    band = min(table, key=lambda code: abs(table[code][2] - target))
    freq, slope, current = table[band][2], kvco_p[band], currents[band]
    if not freq > 0 or not current > 0 or not math.isfinite(slope):
        raise measure.MeasureError(f"band {band} gives no frequency, current or Kvco_P at VMID")
    return slope * current / (freq * 1e9), band


def clamped_frequency(time, differential, window, top):
    """The ring's clamped maximum (GHz) from the clamp run in its one window. Band 15 runs there with VI at
    vdd and VP at VMID + vdd/2, both above the staircase's top, so a figure at or under band 15's top (GHz)
    means the clamp run did not reach its clamp."""
    clamp = measure.ring_frequencies(time, differential, [window])[0] / 1e9
    if not clamp > top:
        raise measure.MeasureError(f"the clamp run reads {clamp:.4f} GHz, not above band 15's top of {top:.4f} GHz")
    return clamp


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    schedule = measure.ring_schedule(log)
    volts = measure.ring_control_levels(schedule["vdd"])
    windows = measure.ring_windows(schedule)

    # per band
    table, bands, rows, slopes, controls = {}, {}, [], {}, {}
    for band in BANDS:
        data = measure.read_wrdata(folder / f"ring_band{band}.txt", 3)
        freqs = [value / 1e9 for value in measure.ring_frequencies(data[:, 0], data[:, 1] - data[:, 2], windows)]
        currents = [ICTL_RATIO * 1e6 * measure.window_mean(data[:, 0], data[:, 3], start, stop) for start, stop in windows]
        table[band] = freqs[:5]
        bands[band] = (freqs[0], freqs[4])
        kvco_p = (freqs[5] - freqs[2]) / schedule["vpstep"]
        slopes[band], controls[band] = kvco_p * 1e9, currents[2] * 1e-6
        reach = [measure.kvco_at_target(volts, freqs[:5], target) for target in TARGETS]
        rows.append(f"band {band:2d} f_ghz " + " ".join(f"{value:.4f}" for value in freqs[:5])
                    + f" kvco_p {kvco_p:.3f} ictl_ua {currents[2]:.1f}"
                    + "".join(f" kvco_i_{target:g} " + ("-" if slope is None else f"{slope:.3f}")
                              for target, slope in zip(TARGETS, reach)))

    # clamp
    data = measure.read_wrdata(folder / "ring_clamp.txt", 3)
    clamp = clamped_frequency(data[:, 0], data[:, 1] - data[:, 2], windows[0], table[15][4])

    print("ring levels VI " + " ".join(f"{value:.4f}" for value in volts))
    for row in rows:
        print(row)
    for name, value in measure.band_figures(bands).items():
        print(f"{name} = {value:.4f}")
    print(f"f_clamp_ghz = {clamp:.4f}")
    slope, band, target = measure.kvco_floor(table, volts, TARGETS)
    print(f"least Kvco_I in band {band} at {target:g} GHz")
    print(f"kvco_i_min_ghz_v = {slope:.4f}")
    gain, band = proportional_gain(table, slopes, controls, TARGETS[0])
    print(f"gm_p_band = {band}")
    print(f"gm_p_ms = {gain * 1e3:.4f}")

    # supply sensitivity near 4.8 GHz, VI held against VSS
    band, vi, step = supply_run(log)
    found = []
    for side in ("lo", "hi"):
        data = measure.read_wrdata(folder / f"ring_supply_{side}.txt", 2)
        found.append(measure.ring_frequencies(data[:, 0], data[:, 1] - data[:, 2], windows[:1])[0])
    sensitivity, frequency = supply_sensitivity(*found, step)
    print(f"supply_band = {band}")
    print(f"supply_vi_v = {vi:.4f}")
    print(f"supply_f_ghz = {frequency / 1e9:.4f}")
    print(f"supply_ghz_per_v = {sensitivity / 1e9:.4f}")
    print(f"cpu_s = {measure.analysis_seconds(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"ring bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

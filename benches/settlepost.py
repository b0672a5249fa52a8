# ------------------------------------------------------------------------------------------------------------
# settlepost.py  Band current error after the bias wait
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure

# The logic's first count starts 32 reference cycles of 300 MHz after PD falls, when SETTLE opens.
FIRST_COUNT = 107e-9
AVERAGE = 1e-9
# the final copy's meter must hold still over the run
FINAL_DRIFT = 1e-4


def final_current(time, current):
    """Mean of the held copy's band current, which must not move over the run."""
    current = np.abs(np.asarray(current, float))
    mean = float(current.mean())
    if mean == 0:
        raise measure.MeasureError("the final copy carries no band current")
    if current.max() - current.min() > FINAL_DRIFT * mean:
        raise measure.MeasureError("the final copy's band current moves during the run")
    return mean


def band_error(time, current, final, start, after=FIRST_COUNT, average=AVERAGE):
    """Largest distance of the band current from final, as a share, from start + after to the end."""
    if final <= 0:
        raise measure.MeasureError("the final band current must be positive")
    grid, mean = measure.running_mean(time, np.abs(np.asarray(current, float)), average)
    inside = grid >= start + after
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the run ends before the first count")
    return float(np.max(np.abs(mean[inside] - final))) / final


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "settle_wave.txt", 4)
    time, pd = data[:, 0], data[:, 1]
    falls = measure.falling_edges(time, pd, vdd / 2)
    if falls.size != 1:
        raise measure.MeasureError(f"PD falls {falls.size} times, not once")

    final = final_current(time, data[:, 4])
    ramp = band_error(time, data[:, 2], final, 0.0)
    step = band_error(time, data[:, 3], final, falls[0])
    print(f"band_final_ua = {final * 1e6:.3f}")
    print(f"band_ramp_pct = {ramp * 100:.3f}")
    print(f"band_pd_pct = {step * 100:.3f}")
    print(f"band_settle_pct = {max(ramp, step) * 100:.3f}")
    print(f"cpu_s = {measure.analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"settle bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

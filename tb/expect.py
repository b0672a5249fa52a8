# ------------------------------------------------------------------------------------------------------------
# expect.py  Plant sets and the model's expected bands
# ------------------------------------------------------------------------------------------------------------
import copy
import glob
import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WINDOW_CYCLES = 64


def target_hz(params, ratio):
    return 2 * ratio / params["tref_s"]


def plant_file(corner, ccm=1, folder=None):
    """The plant set of a corner, or the model's own test set of that corner until plant sets exist."""
    folder = Path(folder or os.environ.get("LOGIC_PLANT_DIR") or ROOT / "tests" / "cases")
    plant = folder / f"plant_{corner}.json"
    if plant.is_file():
        return plant
    for name in sorted(glob.glob(str(folder / f"model_*{corner}*.json"))):
        return Path(name)
    raise FileNotFoundError(f"no plant set for corner {corner} in {folder}")


def vmid_frequencies(params):
    """Each band's ring frequency with VI parked at VMID."""
    ring = params["ring"]
    return np.array([np.interp(params["vmid_v"], ring["vi_v"], band["f_hz"]) for band in ring["bands"]])


def acceptable_bands(params, ratio, reach):
    """Bands as good as the best at VMID within one count of a window, and reaching the target.

    reach is a callable band -> (f_low_hz, f_high_hz), the plant's own reach.
    """
    target = target_hz(params, ratio)
    distance = np.abs(vmid_frequencies(params) - target)
    slack = target / WINDOW_CYCLES
    good = []
    for band, away in enumerate(distance):
        low, high = reach(band)
        if away <= distance.min() + slack and low <= target <= high:
            good.append(band)
    return good


def certain_choice(params, ratio, band):
    """The band of two neighbours that the search keeps whatever way each window's count rounds, or None.

    The logic keeps the upper band only if its count is nearer the target count than the lower band's, so a
    tie keeps the lower one. A count of a ring at x windows' worth of edges reads floor(x) or ceil(x).
    """
    expected = WINDOW_CYCLES * vmid_frequencies(params)[band:band + 2] / target_hz(params, ratio)
    lower, upper = expected
    if not lower <= WINDOW_CYCLES < upper:
        return None
    if np.floor(upper) - WINDOW_CYCLES >= WINDOW_CYCLES - np.floor(lower):
        return band
    if np.ceil(upper) - WINDOW_CYCLES < WINDOW_CYCLES - np.ceil(lower):
        return band + 1
    return None


def scaled(params, factor):
    """A copy of a set with every band's frequency and gain, and the divider's limit, scaled by one factor.

    The divider's limit moves with the ring so that a faster set does not drop edges at the divider.
    """
    out = copy.deepcopy(params)
    out["div2"]["fmax_hz"] *= factor
    for band in out["ring"]["bands"]:
        band["f_hz"] = [f * factor for f in band["f_hz"]]
        band["kvco_p_hz_per_v"] = [k * factor for k in band["kvco_p_hz_per_v"]]
    return out


def top_band_factor(params, ratio, margin):
    """Scale factor that puts the top of band 15's reach at (1 + margin) times the target."""
    ring = params["ring"]
    top = np.interp(params["vi_max_v"], ring["vi_v"], ring["bands"][-1]["f_hz"])
    return target_hz(params, ratio) * (1 + margin) / top


def bottom_band_factor(params, ratio, margin):
    """Scale factor that puts the bottom of band 0's reach at (1 - margin) times the target."""
    ring = params["ring"]
    bottom = np.interp(params["vi_min_v"], ring["vi_v"], ring["bands"][0]["f_hz"])
    return target_hz(params, ratio) * (1 - margin) / bottom


def between_factor(params, ratio, band, fraction):
    """Scale factor that puts the target a fraction of the way from a band to its upper neighbour at VMID."""
    vmid = vmid_frequencies(params)
    return target_hz(params, ratio) / (vmid[band] * (vmid[band + 1] / vmid[band]) ** fraction)

# ------------------------------------------------------------------------------------------------------------
# plant.py  Analog loop stepped one reference cycle at a time
# ------------------------------------------------------------------------------------------------------------
import operator

from model.params import BANDS, validate
from model.ring import Ring
from model.sampled import SampledLoop


class Plant:
    """The sampled loop of model.loop, driven by the logic's control levels one reference cycle at a time.

    With frequency_offset set, the ring runs at (1 + frequency_offset) times the constructor ratio's target
    whatever VI and VP do, as a railed loop would. The ring starts at VMID with the detector idle.
    """

    def __init__(self, params, ratio=8, frequency_offset=None):
        self.params = validate(params)
        if ratio not in (7, 8):
            raise ValueError(f"ratio must be 7 or 8, not {ratio!r}")
        self.tref = self.params["tref_s"]
        self.ring = Ring(self.params)
        pin = None
        if frequency_offset is not None:
            pin = (1 + float(frequency_offset)) * 2 * ratio / self.tref
        self.loop = SampledLoop(self.params, self.ring, ratio, 0, self.params["vmid_v"], frequency_pin=pin)
        self.cycle = 0
        self.phase_error_s = None
        self.frequency_hz = self.loop.frequency()

    def advance(self, band, mod, hold, gear, pd, ref_present=True):
        """Run one reference cycle and return its feedback rising edges, in seconds after its reference edge."""
        band = _level(band, "band", BANDS - 1)
        mod = _level(mod, "mod", 1)
        hold = _level(hold, "hold", 3)
        gear = _level(gear, "gear", 1)
        pd = _level(pd, "pd", 1)

        start = self.cycle * self.tref
        loop = self.loop
        loop.edges.clear()
        loop.set_controls(band=band, ratio=8 if mod else 7, hold=hold, gear=gear, pd=pd)
        if ref_present:
            loop.reference_edge()
        loop.run_until(start + self.tref)
        self.cycle += 1

        times = [min(max(t - start, 0.0), self.tref * (1 - 1e-12)) for t in loop.edges]
        if times:
            last = times[-1]
            self.phase_error_s = last if last < self.tref / 2 else last - self.tref
        self.frequency_hz = loop.frequency()
        return times

    def band_reach(self, band):
        """Lowest and highest ring frequency of a band over VI's range, VP at VMID."""
        return self.ring.reach(_level(band, "band", BANDS - 1))


def _level(value, name, top):
    try:
        level = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, not {value!r}") from None
    if not 0 <= level <= top:
        raise ValueError(f"{name} = {level} is outside 0 to {top}")
    return level

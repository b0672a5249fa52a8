# ------------------------------------------------------------------------------------------------------------
# ring.py  Ring frequency and control current by band
# ------------------------------------------------------------------------------------------------------------
import math
from bisect import bisect_left, bisect_right

from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class Ring:
    """The measured ring table of one parameter set, read at any of its bands and any VI.

    f(VI) is a monotone cubic (PCHIP) through the measured points, so Kvco_I = df/dVI is continuous. ICTL and
    Kvco_P are interpolated linearly. Every call is plain float arithmetic, because the loop calls them a few
    times an edge.

    With VP away from VMID the ring runs at f(VI) + Kvco_P(VI) u(VP - VMID), where u is the VP path's measured
    transfer, taken straight between its points and along its end pieces beyond them. u(x) = x for a linear
    path, and the bench measures u in the middle of VI's range, where u has exactly the slope 1 between the
    points that give Kvco_P.
    """

    def __init__(self, params):
        self.vi_points = list(params["ring"]["vi_v"])
        self.vi_min = params["vi_min_v"]
        self.vi_max = params["vi_max_v"]
        self.vmid = params["vmid_v"]
        self.vp_points = list(params["ring"]["vp_v"])
        self.cubics = {}
        self.ictl_points = {}
        self.kvco_p_points = {}
        self.vp_pieces = {}
        for entry in params["ring"]["bands"]:
            band = entry["band"]
            spline = PchipInterpolator(self.vi_points, entry["f_hz"])
            self.cubics[band] = [tuple(column) for column in spline.c.T.tolist()]
            self.ictl_points[band] = list(entry["ictl_a"])
            self.kvco_p_points[band] = list(entry["kvco_p_hz_per_v"])
            curve = entry["vp_curve_v"]
            pieces = []
            for index in range(len(curve) - 1):
                slope = (curve[index + 1] - curve[index]) / (self.vp_points[index + 1] - self.vp_points[index])
                pieces.append((curve[index] - slope * self.vp_points[index], slope))
            self.vp_pieces[band] = pieces
        self.last = len(self.vi_points) - 2
        self.vp_last = len(self.vp_points) - 2

    def _table(self, table, band):
        try:
            return table[band]
        except KeyError:
            raise ValueError(f"band {band} is not in the ring table") from None

    def _interval(self, vi):
        index = bisect_right(self.vi_points, vi) - 1
        return min(max(index, 0), self.last)

    def frequency(self, band, vi):
        """Ring frequency with VP at VMID, and its slope Kvco_I, at one VI."""
        index = self._interval(vi)
        c3, c2, c1, c0 = self._table(self.cubics, band)[index]
        d = vi - self.vi_points[index]
        return ((c3 * d + c2) * d + c1) * d + c0, (3 * c3 * d + 2 * c2) * d + c1

    def _linear(self, table, vi):
        if vi <= self.vi_points[0]:
            return table[0]
        if vi >= self.vi_points[-1]:
            return table[-1]
        index = self._interval(vi)
        low, high = self.vi_points[index], self.vi_points[index + 1]
        share = (vi - low) / (high - low)
        return table[index] + share * (table[index + 1] - table[index])

    def ictl(self, band, vi):
        return self._linear(self._table(self.ictl_points, band), vi)

    def kvco_p(self, band, vi):
        return self._linear(self._table(self.kvco_p_points, band), vi)

    # --------------------------------------------------------------------------------------------------------
    # VP path
    # --------------------------------------------------------------------------------------------------------

    def vp_piece(self, band, vp, rising=True):
        """(intercept, slope) of u on the piece that VP moves into from vp, and the piece's far end in that
        direction (infinite past the end points)."""
        points = self.vp_points
        index = bisect_right(points, vp) - 1 if rising else bisect_left(points, vp) - 1
        index = min(max(index, 0), self.vp_last)
        if rising:
            limit = points[index + 1] if index < self.vp_last or vp < points[-1] else math.inf
        else:
            limit = points[index] if index > 0 or vp > points[0] else -math.inf
        return self._table(self.vp_pieces, band)[index], limit

    def vp_drive(self, band, vp):
        """u(VP - VMID) in volts."""
        (intercept, slope), _ = self.vp_piece(band, vp)
        return intercept + slope * vp

    def vp_slope(self, band, vp=0.0):
        """du/dVP at vp, on the piece above it."""
        return self.vp_piece(band, vp)[0][1]

    def reach(self, band):
        """Lowest and highest frequency of a band over VI's range, VP at VMID."""
        return self.frequency(band, self.vi_min)[0], self.frequency(band, self.vi_max)[0]

    def solve(self, band, frequency_hz):
        """VI at which a band runs at frequency_hz with VP at VMID, or None outside VI's range."""
        low, high = self.reach(band)
        if not low <= frequency_hz <= high:
            return None
        if frequency_hz == low:
            return self.vi_min
        if frequency_hz == high:
            return self.vi_max
        return brentq(lambda vi: self.frequency(band, vi)[0] - frequency_hz, self.vi_min, self.vi_max,
                      xtol=1e-12, rtol=1e-12)

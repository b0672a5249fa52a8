# ------------------------------------------------------------------------------------------------------------
# sampled.py  Loop state advanced from edge to edge
# ------------------------------------------------------------------------------------------------------------
import math

HOLD_CLOSED = 0
HOLD_PARK   = 1
HOLD_LOW    = 2
HOLD_HIGH   = 3


class SampledLoop:
    """PFD, pumps, filter, ring and dividers, integrated exactly between events.

    Events are reference edges (placed by the caller), feedback edges (the ring's counted phase reaching
    2 * ratio cycles) and the PFD reset, which ends UP and DN reset_overlap_s after the later of the two rises.
    A pulse of error e (feedback late, UP first) moves Ip (1 + mismatch_p / 2) e into VP, and one of feedback
    early moves Ip (1 - mismatch_p / 2) e, where Ip and the mismatch are the pump bench's fit over short pulses
    through the PFD. The charge that each PFD cycle moves at zero error (reset overlap, switching and leakage)
    is Ip offset_p_s, delivered at the reset. The integral path is alike, and each figure has a value with
    GEAR off and one with GEAR on.
    Between events the pump currents are constant, so VP relaxes to VMID + Ip R_P with the time constant
    R_P C_P, VI ramps by Ii / C_I, and the ring's phase is the closed-form integral of
    f(VI) + Kvco_P u(VP - VMID), where u is the VP path's measured transfer, straight between its points. A
    segment ends early where VP meets a point of u or an end of its range, where VI meets an end of its range,
    or where the ring crosses div2's maximum, and the feedback edge is found inside its segment by Newton steps.

    Approximations:
      - f(VI) is taken as its tangent at the segment's starting VI, and ICTL and Kvco_P at that VI too. VI moves
        at most Ii Tref / C_I (under 10 mV) a cycle, and segments end at every event.
      - u is measured at one VI in each band and scaled by Kvco_P at the VI in use.
      - VMID is ideal (C_M is not modelled). VP's range ends where the held pump's current meets the current
        through R_P (vp_min_v and vp_max_v, a few mV inside the rails), and VI's at the hold levels. Both ends
        are hard limits that sink the excess pump current, while the pump's own current falls gradually as VP
        nears them. Pump switching and the PFD's
        edges are instant apart from the reset overlap. The zero-error charge is an impulse at the reset.
      - HOLD levels and power-down act at once. Above div2's fmax_hz the divider is taken to count nothing, so
        the feedback stalls.
    """

    def __init__(self, params, ring, ratio, band, vi, frequency_pin=None):
        self.ring = ring
        self.tref = params["tref_s"]
        self.rp = params["filter"]["rp_ohm"]
        self.ci = params["filter"]["ci_f"]
        self.cp = params["filter"]["cp_f"]
        self.taup = self.rp * self.cp
        self.vmid = params["vmid_v"]
        self.vi_min = params["vi_min_v"]
        self.vi_max = params["vi_max_v"]
        self.vp_low = params["vp_min_v"] - self.vmid
        self.vp_high = params["vp_max_v"] - self.vmid
        self.kp = tuple(params["pump"]["kp"])
        self.ki = tuple(params["pump"]["ki"])
        self.mismatch_p = params["pump"]["mismatch_p"]
        self.mismatch_i = params["pump"]["mismatch_i"]
        self.offset_p = tuple(params["pump"]["offset_p_s"])
        self.offset_i = tuple(params["pump"]["offset_i_s"])
        self.overlap = params["pfd"]["reset_overlap_s"]
        self.fmax = params["div2"]["fmax_hz"]
        self.pin = frequency_pin

        # controls
        self.band = band
        self.ratio = ratio
        self.hold = HOLD_CLOSED
        self.gear = 0
        self.pd = 0

        # state (vp is VP - VMID)
        self.t = 0.0
        self.vp = 0.0
        self.vi = min(max(vi, self.vi_min), self.vi_max)
        self.theta = 0.0
        self.up = False
        self.dn = False
        self.reset_at = None
        self.forced_edge = None
        self.edges = []

    def copy(self):
        other = object.__new__(SampledLoop)
        other.__dict__.update(self.__dict__)
        other.edges = list(self.edges)
        return other

    # ========================================================================================================
    # controls and edges
    # ========================================================================================================

    def set_controls(self, band=None, ratio=None, hold=None, gear=None, pd=None):
        if band is not None:
            self.band = band
        if ratio is not None:
            self.ratio = ratio
        if gear is not None:
            self.gear = gear
        if pd is not None:
            self.pd = pd
        if hold is not None:
            self.hold = hold
        if self.hold == HOLD_PARK:
            self.vi = self.vmid
        elif self.hold == HOLD_LOW:
            self.vi = self.vi_min
        elif self.hold == HOLD_HIGH:
            self.vi = self.vi_max

    def start_with_edge_at(self, time_s):
        """Place the next feedback edge at time_s whatever the ring's count, and start the clock there or at 0."""
        self.t = min(0.0, time_s)
        self.forced_edge = time_s

    def reference_edge(self):
        self.up = True
        if self.dn and self.reset_at is None:
            self.reset_at = self.t + self.overlap

    def _feedback_edge(self):
        self.edges.append(self.t)
        self.theta = 0.0
        self.dn = True
        if self.up and self.reset_at is None:
            self.reset_at = self.t + self.overlap

    def frequency(self):
        """The ring's frequency now, in Hz."""
        if self.pd:
            return 0.0
        if self.pin is not None:
            return self.pin
        f0 = self.ring.frequency(self.band, self.vi)[0]
        return f0 + self.ring.kvco_p(self.band, self.vi) * self.ring.vp_drive(self.band, self.vp)

    # ========================================================================================================
    # event loop
    # ========================================================================================================

    def run_until(self, t_end):
        while True:
            t_next = t_end
            if self.reset_at is not None and self.reset_at < t_next:
                t_next = self.reset_at
            if self.forced_edge is not None and self.forced_edge < t_next:
                t_next = self.forced_edge

            if self._advance(t_next):
                self._feedback_edge()
                continue
            if self.forced_edge is not None and self.t >= self.forced_edge:
                self.forced_edge = None
                self._feedback_edge()
                continue
            if self.reset_at is not None and self.t >= self.reset_at:
                self._offset_charge()
                self.up = self.dn = False
                self.reset_at = None
                continue
            return

    def _offset_charge(self):
        """The zero-error charge of one PFD cycle, into C_P and C_I at the reset, within their ranges."""
        if self.pd or self.hold:
            return
        ictl = self.ring.ictl(self.band, self.vi)
        vp = self.vp + self.offset_p[self.gear] * self.kp[self.gear] * ictl / self.cp
        vi = self.vi + self.offset_i[self.gear] * self.ki[self.gear] * ictl / self.ci
        self.vp = min(max(vp, self.vp_low), self.vp_high)
        self.vi = min(max(vi, self.vi_min), self.vi_max)

    def _currents(self):
        """Proportional and integral pump currents now, positive into VP and VI.

        ICTL is read at the segment's starting VI. During the reset overlap both pumps are on, and their net
        charge is part of the zero-error charge given at the reset.
        """
        if self.pd or self.hold or not (self.up or self.dn) or (self.up and self.dn):
            return 0.0, 0.0
        ictl = self.ring.ictl(self.band, self.vi)
        ip = self.kp[self.gear] * ictl
        ii = self.ki[self.gear] * ictl
        if self.up:
            return ip * (1 + self.mismatch_p / 2), ii * (1 + self.mismatch_i / 2)
        return -ip * (1 - self.mismatch_p / 2), -ii * (1 - self.mismatch_i / 2)

    def _advance(self, t_next):
        """Integrate to t_next, or stop at a feedback edge and return True."""
        while self.t < t_next:
            span = t_next - self.t
            ip, ii = self._currents()
            vi0, vp0 = self.vi, self.vp
            if self.hold or (ii > 0 and vi0 >= self.vi_max) or (ii < 0 and vi0 <= self.vi_min):
                ii = 0.0
            vinf = ip * self.rp
            low, high = self.vp_low, self.vp_high
            taup = self.taup

            # VP held at an end of its range while the current pushes it outwards
            if (vp0 >= high and vinf >= high) or (vp0 <= low and vinf <= low):
                vinf = vp0

            # segment end at a point of u or an end of VP's range
            end, vp_end, vi_end = span, None, None
            rising = vinf > vp0
            (drive, gain), corner = self.ring.vp_piece(self.band, vp0, rising)
            bound = min(corner, high) if rising else max(corner, low)
            if (rising and vinf > bound) or (vinf < vp0 and vinf < bound):
                reach = taup * math.log((vinf - vp0) / (vinf - bound))
                if reach < end:
                    end, vp_end = reach, bound
            if ii != 0.0:
                reach = ((self.vi_max if ii > 0 else self.vi_min) - vi0) * self.ci / ii
                if reach < end:
                    end, vp_end, vi_end = reach, None, (self.vi_max if ii > 0 else self.vi_min)

            # ring frequency, tangent to f(VI) at the segment's starting VI
            if self.pd:
                f0 = slope = kvp = 0.0
            elif self.pin is not None:
                f0, slope, kvp = self.pin, 0.0, 0.0
            else:
                f0, slope = self.ring.frequency(self.band, vi0)
                kvp = self.ring.kvco_p(self.band, vi0)
            ramp = slope * ii / self.ci

            # u = drive + gain VP on this piece
            def rate(t):
                return f0 + ramp * t + kvp * (drive + gain * (vinf + (vp0 - vinf) * math.exp(-t / taup)))

            def phase(t):
                return (f0 * t + ramp * t * t / 2
                        + kvp * (drive * t + gain * (vinf * t + (vp0 - vinf) * taup * -math.expm1(-t / taup))))

            # divider regime, split where the ring crosses div2's maximum
            counting = not self.pd and rate(0.0) <= self.fmax
            if not self.pd and (rate(end) <= self.fmax) != counting:
                low, high = 0.0, end
                for _ in range(60):
                    middle = (low + high) / 2
                    if (rate(middle) <= self.fmax) == counting:
                        low = middle
                    else:
                        high = middle
                end, vp_end, vi_end = max(high, min(end, 1e-16)), None, None

            # feedback edge inside the segment
            if counting and self.forced_edge is None:
                need = 2 * self.ratio - self.theta
                if need <= 0.0:
                    return True
                if phase(end) > need:
                    t_edge = self._edge_time(phase, rate, need, end)
                    self.vp = vinf + (vp0 - vinf) * math.exp(-t_edge / taup)
                    self.vi = vi0 + ii * t_edge / self.ci
                    self.t += t_edge
                    return True
                self.theta += phase(end)

            # state at the segment end
            self.vp = vp_end if vp_end is not None else vinf + (vp0 - vinf) * math.exp(-end / taup)
            self.vi = vi_end if vi_end is not None else vi0 + ii * end / self.ci
            self.t = t_next if end == span else self.t + end
        return False

    @staticmethod
    def _edge_time(phase, rate, need, end):
        """Time at which the counted phase reaches need, inside (0, end], by guarded Newton steps."""
        low, high = 0.0, end
        t = min(max(need / max(rate(0.0), 1.0), 0.0), end)
        for _ in range(50):
            error = phase(t) - need
            if error > 0:
                high = t
            else:
                low = t
            step = error / max(rate(t), 1.0)
            t_new = t - step
            if not low <= t_new <= high:
                t_new = (low + high) / 2
            if abs(t_new - t) < 1e-19:
                return t_new
            t = t_new
        return t

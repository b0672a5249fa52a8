# ------------------------------------------------------------------------------------------------------------
# pumppost.py  Pump bench figures from its run log
# ------------------------------------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from benches import measure

ICTL_CASE = re.compile(r"^ictlcase\s+(\S+)\s+ua\s+(\S+)\s+vctl\s+(\S+)\s*$", re.M)

# The copy's gate is the ring's control voltage, and its drain sees the same pump diode, so it gives the ring's
# ICTL to within rounding. A wider gap means the two operating points are not the same circuit.
COPY_SHARE = 0.005
GATE_VOLTS = 1e-6


def control_current(text):
    """The ring's ICTL in uA at its operating point, and the copy's error against it in %."""
    found = {}
    for source, current, gate in ICTL_CASE.findall(text):
        if source not in ("ring", "copy") or source in found:
            raise measure.MeasureError(f"the log gives an ICTL case '{source}' that is unknown or twice")
        try:
            found[source] = (float(current), float(gate))
        except ValueError:
            raise measure.MeasureError(f"the ICTL case '{source}' has a value that is not a number") from None
    if sorted(found) != ["copy", "ring"]:
        raise measure.MeasureError("the log does not give the ring's and the copy's ICTL once each")
    (ring, ring_gate), (copy, copy_gate) = found["ring"], found["copy"]
    if not all(math.isfinite(value) for value in (ring, ring_gate, copy, copy_gate)) or ring <= 0:
        raise measure.MeasureError("the ring's ICTL is not a current")
    if abs(copy_gate - ring_gate) > GATE_VOLTS:
        raise measure.MeasureError(f"the copy's gate sits at {copy_gate} V, not at the ring's {ring_gate} V")
    error = 100 * (copy / ring - 1)
    if abs(error) > 100 * COPY_SHARE:
        raise measure.MeasureError(f"the copy gives {copy} uA of ICTL against the ring's {ring} uA")
    return ring, error


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    ictl, copy_error = control_current(log)
    figures = measure.pump_figures(measure.pump_cases(log))
    figures["mismatch_off_pct"] = max(figures["mis_p_off_pct"], figures["mis_i_off_pct"])
    figures["mismatch_gear_pct"] = max(figures["mis_p_gear_pct"], figures["mis_i_gear_pct"])
    figures["ictl_ua"] = ictl
    figures["ictl_copy_err_pct"] = copy_error
    figures["ip_per_ictl"] = figures["ip_ua"] / ictl
    figures["ii_per_ictl"] = figures["ii_ua"] / ictl
    levels = measure.hold_levels(log)
    figures.update(levels)
    figures["hold_err_mv"] = max(levels["hold_lo_err_mv"], levels["hold_hi_err_mv"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {measure.analysis_seconds(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"pump bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

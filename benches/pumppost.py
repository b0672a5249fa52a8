# ------------------------------------------------------------------------------------------------------------
# pumppost.py  Pump bench figures from its run log
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    figures = measure.pump_figures(measure.pump_cases(log))
    figures["mismatch_off_pct"] = max(figures["mis_p_off_pct"], figures["mis_i_off_pct"])
    figures["mismatch_gear_pct"] = max(figures["mis_p_gear_pct"], figures["mis_i_gear_pct"])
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

# ------------------------------------------------------------------------------------------------------------
# startpost.py  Start-up bench figures from its run log
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    cases = measure.start_cases(log)
    ramp = {key: value for key, value in cases.items() if key[2] == 1}
    power_down = {key: value for key, value in cases.items() if key[2] == 0}
    print(f"start_ramp_ns = {measure.start_worst(ramp):.4f}")
    print(f"start_pd_ns = {measure.start_worst(power_down):.4f}")
    print(f"start_worst_ns = {measure.start_worst(cases):.4f}")
    print(f"cpu_s = {measure.analysis_seconds(log):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"start-up bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

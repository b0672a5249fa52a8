# ------------------------------------------------------------------------------------------------------------
# ringpost.py  Ring bench figures from its run log
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text(errors="replace")
    figures = measure.band_figures(measure.band_table(text))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"f_clamp_ghz = {measure.clamped_max(text):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"ring bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

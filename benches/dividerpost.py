# ------------------------------------------------------------------------------------------------------------
# dividerpost.py  CPU time of the divider bench's runs
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"cpu_s = {measure.analysis_seconds(log.read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"divider bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------------------------------------
# pfdpost.py  PFD figures from the bench's waveforms
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure

NAMES = ("ref", "fb", "up", "upb", "dn", "dnb")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    data = measure.read_wrdata(folder / "pfd_edges.txt", len(NAMES))
    waves = dict(zip(NAMES, data[:, 1:].T))
    rows = measure.pfd_cycles(data[:, 0], waves, half)
    if len(rows) != 6:
        raise measure.MeasureError(f"{len(rows)} reference cycles, not 6")

    # cycle order of the deck's FB source
    figures = measure.pfd_figures(rows, aligned=3, late=1, early=2, small_late=4, small_early=5)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"small_late_ps = {rows[4]['error'] * 1e12:.4f}")
    print(f"small_early_ps = {rows[5]['error'] * 1e12:.4f}")
    print(f"cpu_s = {measure.analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"pfd bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

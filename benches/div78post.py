# ------------------------------------------------------------------------------------------------------------
# div78post.py  Divide-by-7/8 edge counts from the bench's waveforms
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure


def clock_rate(edges):
    """Mean rate (GHz) of the divider's clock over its rising edges, as the buffer delivered it."""
    edges = np.asarray(edges, float)
    if edges.size < 2 or not edges[-1] > edges[0]:
        raise measure.MeasureError("the clock has fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0]) / 1e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    data = measure.read_wrdata(folder / "div78_edges.txt", 4)
    time, clock, output, modulus, reset = data.T

    clock_edges = measure.rising_edges(time, clock, half)
    output_edges = measure.rising_edges(time, output, half)
    to_seven = measure.falling_edges(time, modulus, half)
    to_eight = measure.rising_edges(time, modulus, half)
    release = measure.rising_edges(time, reset, half)
    if to_seven.size != 1 or to_eight.size != 1 or release.size != 1:
        raise measure.MeasureError("MOD must fall once and rise once, and RSTB rise once")

    # the first period after reset is left out, since it starts from the flushed state
    start = release[0] + 2 * (clock_edges[1] - clock_edges[0])
    slips_8, slips_7, slips_switch = measure.modulus_slips(
        clock_edges, output_edges, [to_seven[0], to_eight[0]], 8, start)
    print(f"slips_mod1 = {slips_8}")
    print(f"slips_mod0 = {slips_7}")
    print(f"slips_switch = {slips_switch}")
    print(f"fck_ghz = {clock_rate(clock_edges):.4f}")
    print(f"cpu_s = {measure.analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"div78 bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

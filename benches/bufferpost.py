# ------------------------------------------------------------------------------------------------------------
# bufferpost.py  Phase buffer duty cycles from the bench's waveforms
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure

PHASES = ("ck0", "ck90", "ck180", "ck270")
CYCLES = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "buffer_wave.txt", len(PHASES))
    time = data[:, 0]
    duties = {name: measure.duty_cycles(time, volts, vdd / 2, CYCLES) for name, volts in zip(PHASES, data[:, 1:].T)}
    for name, values in duties.items():
        print(f"duty_{name}_pct = {values.mean():.3f}")
    print(f"duty_min_pct = {min(values.min() for values in duties.values()):.3f}")
    print(f"duty_max_pct = {max(values.max() for values in duties.values()):.3f}")

    # swing over the measured cycles
    last = time >= time[-1] - CYCLES * 2 / 4.8e9
    print(f"ck_low_v = {data[last, 1:].min():.4f}")
    print(f"ck_high_v = {data[last, 1:].max():.4f}")
    print(f"cpu_s = {measure.analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"buffer bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------------------------------------
# biaspost.py  Bias settling and VMID figures from the bench's waveforms
# ------------------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from benches import measure

OUTPUTS = ("ibv", "ibp", "ibd", "ibb")

# settled: every unit current, averaged over 1 ns, within 2 % of its final value and VMID within 5 mV
CURRENT_SHARE = 0.02
VMID_BAND = 5e-3
FINAL_SPAN = 10e-9
AVERAGE = 1e-9


def settle(time, vmid, currents, start):
    final_from = time[-1] - FINAL_SPAN
    worst, vmid_final = measure.settle_time(time, vmid, start, VMID_BAND, final_from)
    finals = {}
    for name, current in zip(OUTPUTS, currents):
        grid, mean = measure.running_mean(time, current, AVERAGE)
        final = abs(float(mean[grid >= final_from].mean()))
        if final == 0:
            raise measure.MeasureError(f"{name} carries no current")
        taken, finals[name] = measure.settle_time(grid, mean, start, CURRENT_SHARE * final, final_from)
        worst = max(worst, taken)
    return worst, vmid_final, finals


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "bias_wave.txt", 11)
    time, pd = data[:, 0], data[:, 1]
    falls = measure.falling_edges(time, pd, vdd / 2)
    if falls.size != 1:
        raise measure.MeasureError(f"PD falls {falls.size} times, not once")

    ramp, ramp_vmid, ramp_currents = settle(time, data[:, 2], data[:, 3:7].T, 0.0)
    step, _, _ = settle(time, data[:, 7], data[:, 8:12].T, falls[0])
    print(f"settle_ramp_ns = {ramp * 1e9:.2f}")
    print(f"settle_pd_ns = {step * 1e9:.2f}")
    print(f"settle_ns = {max(ramp, step) * 1e9:.2f}")
    print(f"vmid_v = {ramp_vmid:.4f}")
    print(f"vmid_error_mv = {(ramp_vmid - vdd / 2) * 1e3:.2f}")
    for name in OUTPUTS:
        print(f"{name}_ua = {abs(ramp_currents[name]) * 1e6:.3f}")
    print(f"cpu_s = {measure.analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"bias bench post failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------------------------------------
# plot_lock.py  Lock transient picture from the loop bench's edge errors
# ------------------------------------------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise SystemExit(f"{source} holds no edge errors")
    time_ns, error_ps = data[:, 0] * 1e9, data[:, 1] * 1e12

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time_ns, error_ps, marker=".", linewidth=1)
    axes.axhspan(-10, 10, color="0.9", label="+-10 ps")
    axes.axvspan(time_ns[-20], time_ns[-1], color="0.8", alpha=0.5, label="last 20 cycles")
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("FB minus REF edge (ps)")
    axes.set_title("Transistor loop at tt, ratio 8, CCM = 1 (schematic)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, "Drawn by doc/plot_lock.py from the loop bench's errors.csv.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])

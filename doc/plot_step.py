# ------------------------------------------------------------------------------------------------------------
# plot_step.py  Model against transistors on the 50 ps start
# ------------------------------------------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target, corner="tt"):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{source} holds no transistor and model edge errors")
    cycle = np.arange(data.shape[0])
    transistor_ps, model_ps = data[:, 1] * 1e12, data[:, 2] * 1e12
    worst = np.max(np.abs(transistor_ps - model_ps))

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(cycle, transistor_ps, marker=".", linewidth=1, label="transistor loop (schematic)")
    axes.plot(cycle, model_ps, marker="x", linewidth=1, label="sampled model")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("reference cycle from the start")
    axes.set_ylabel("FB minus REF edge (ps)")
    axes.set_title(f"Response to the 50 ps start at {corner}, ratio 8, CCM = 1")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"Drawn by doc/plot_step.py from the loop bench's step.csv. Largest difference "
                f"{worst:.2f} ps ({100 * worst / 50:.1f} % of 50 ps).", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])

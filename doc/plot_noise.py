# ------------------------------------------------------------------------------------------------------------
# plot_noise.py  Output phase noise by source from a model bench run
# ------------------------------------------------------------------------------------------------------------
import json
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

OUTPUT_HZ = 2.4e9
SOURCES   = ("ring", "control", "bias", "filter", "pump", "pfd", "buffer", "reference")


def phase_noise_dbc(density):
    """Excess-time density (s^2/Hz) as single-sideband phase noise at the output, dBc/Hz."""
    return 10 * np.log10(np.maximum((2 * math.pi * OUTPUT_HZ) ** 2 * np.asarray(density, float) / 2, 1e-30))


def main(source, target, run):
    try:
        record = json.loads(open(source).read())
        frequency = np.asarray(record["f_hz"], float)
        density = {name: np.asarray(record["density"][name], float) for name in SOURCES}
        rj_ps = record["rj_s"] * 1e12
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{source} is not a model bench noise record: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axes.semilogx(frequency, phase_noise_dbc(density[name]), linewidth=1, label=name)
    axes.semilogx(frequency, phase_noise_dbc(sum(density.values())), color="k", linewidth=2,
                  label=f"total, {rj_ps:.2f} ps rms")
    axes.set_xlabel("offset from the 2.4 GHz output (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {run}: model estimate", fontsize=10)
    axes.set_ylim(bottom=-160)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, "Drawn by doc/plot_noise.py from the model bench's noise.json (sensitivities and "
                "device noise through the loop model).", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_noise.py NOISE_JSON PNG RUN_NAME")
    main(*sys.argv[1:4])

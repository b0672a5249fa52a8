# ------------------------------------------------------------------------------------------------------------
# plot_supply_step.py  Supply step table and plot, transistors against model
# ------------------------------------------------------------------------------------------------------------
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TREF = 1 / 300e6
OUTPUT_HZ = 2.4e9
LATER_S = 100e-9
FIGURES = ("step_band", "step_vdd_mv", "step_ring_ppm", "step_ring_ghz_per_v", "step_settled_ppm",
           "step_settled_ghz_per_v", "step_vp_low_mv", "step_vp_high_mv", "cpu_s")
RUNS = (("transistor", "transistor loop (schematic)"), ("model", "sampled model, measured VP path"),
        ("clamped", "sampled model, VP held to VMID +- 0.1 V"))


def read_run(folder):
    """The edge errors (time, transistor, model, clamped model) and the printed figures of one run."""
    folder = Path(folder)
    try:
        data = np.loadtxt(folder / "supply_step.csv", delimiter=",", skiprows=1, ndmin=2)
        log = (folder / "command.log").read_text()
    except (OSError, ValueError) as error:
        raise SystemExit(f"{folder} holds no supply step run: {error}")
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{folder}/supply_step.csv holds no transistor and model edge errors")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise SystemExit(f"{folder}/command.log gives {name} {len(found)} times, not once")
        figures[name] = float(found[0])
    return data, figures


def peaks(data):
    """Peak error, its time and the error LATER_S after the step, for each run, in seconds."""
    later = int(np.argmin(np.abs(data[:, 0] - LATER_S)))
    result = {}
    for column, (name, _) in enumerate(RUNS, start=1):
        top = int(np.argmax(np.abs(data[:, column])))
        result[name] = (data[top, column], data[top, 0], data[later, column], data[later, 0])
    return result


def table(data, figures, run):
    found = peaks(data)
    transistor = found["transistor"][0]
    model, clamped = found["model"][0] / transistor, found["clamped"][0] / transistor
    lines = [
        ".. ------------------------------------------------------------------------------------------------------------",
        ".. supply_step.rst  Locked loop against a supply step, transistors and model",
        ".. ------------------------------------------------------------------------------------------------------------",
        "",
        "==========================",
        "arkquadpll supply step, tt",
        "==========================",
        "",
        f"This file is written by doc/plot_supply_step.py from {run}. Its figures come from one schematic run of the",
        "loop bench's lock deck and from the sampled model fed by the same bench's block runs.",
        "",
        "1. Run",
        "======",
        "",
        f"The whole transistor loop ran at tt (ratio 8, CCM = 1, band {figures['step_band']:.0f}) with its reference",
        "placed on the feedback edges after the divider's reset, so that it started in lock. After 10 reference",
        f"cycles VDD was stepped up by {figures['step_vdd_mv']:.0f} mV (5 % of the supply) in 100 ps, 0.3 ns after a",
        "reference edge, and the run went on for 32 cycles. Between the pump pulses of the next cycle the ring ran",
        f"{figures['step_ring_ppm']:.0f} ppm faster than in the cycle before ({figures['step_ring_ghz_per_v']:.2f} GHz/V at",
        "4.8 GHz). With the bias settled at",
        f"each supply (the preset deck at both supplies, VI held against VSS) the ring runs {figures['step_settled_ppm']:.0f}",
        f"ppm faster ({figures['step_settled_ghz_per_v']:.2f} GHz/V). The sampled model takes one constant frequency",
        "step, so it was given the settled one from lock, once with its measured VP path and VP range and once",
        "with VP held to VMID +- 0.1 V. Each error is the feedback edge less the reference edge, taken from its",
        "mean over the 10 cycles before the step (negative: feedback early), and the model's is taken from its",
        f"own run without the step. The run took {figures['cpu_s']:.0f} CPU-s, preset, probe and block runs included.",
        "",
        "2. Results",
        "==========",
        "",
        "The peaks of the three runs are given in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - run",
        "     - peak error (ps)",
        "     - at (ns after the step)",
        f"     - error {LATER_S * 1e9:.0f} ns after the step (ps)",
    ]
    for name, label in RUNS:
        peak, when, later, _ = found[name]
        lines += [f"   * - {label}", f"     - {peak * 1e12:.1f}", f"     - {when * 1e9:.1f}", f"     - {later * 1e12:.1f}"]
    lines += [
        "",
        f"The output clocks' phase excursion for this step is {abs(transistor) * 1e12:.0f} ps on transistors, which is",
        f"{abs(transistor) * OUTPUT_HZ * 360:.0f} degrees of the 2.4 GHz clock. VP ran from "
        f"{figures['step_vp_low_mv']:.0f} to {figures['step_vp_high_mv']:.0f} mV about VMID after the step. The model's",
        f"peak is {model:.2f} times the transistors' with its measured VP path and was {clamped:.2f} times with VP",
        "held within 0.1 V.",
        "",
        "The edge error of every cycle from the step on is given in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cycle",
        "     - time (ns)",
        "     - transistors (ps)",
        "     - model (ps)",
        "     - model, VP within 0.1 V (ps)",
    ]
    for cycle, row in enumerate(data):
        lines += [f"   * - {cycle}", f"     - {row[0] * 1e9:.1f}"] + [f"     - {value * 1e12:.1f}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def plot(data, target, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for column, ((_, label), marker) in enumerate(zip(RUNS, (".", "x", "+")), start=1):
        axes.plot(data[:, 0] * 1e9, data[:, column] * 1e12, marker=marker, linewidth=1, label=label)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("FB minus REF edge (ps)")
    axes.set_title("Locked loop, VDD up 35 mV in 100 ps at tt, ratio 8, CCM = 1")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"Drawn by doc/plot_supply_step.py from {run}.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)


def rewrap(text):
    """Each paragraph of plain text filled to the documents' width, tables and titles as they are."""
    blocks, current = [], []
    for line in text.split("\n"):
        plain = line and not line.startswith((" ", ".", "=")) and not set(line) <= set("=")
        if plain:
            current.append(line)
            continue
        if current:
            blocks.append(fill(current))
            current = []
        blocks.append(line)
    if current:
        blocks.append(fill(current))
    return "\n".join(blocks)


def fill(lines):
    # A unit sign stays on the line of its number.
    return textwrap.fill(" ".join(lines).replace(" %", "\0%"), width=111).replace("\0%", " %")


def main(folder, rst, png, run):
    data, figures = read_run(folder)
    Path(rst).write_text(rewrap(table(data, figures, run)))
    plot(data, png, run)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_supply_step.py RUN_FOLDER TABLE.rst PLOT.png 'run name'")
    main(*sys.argv[1:])

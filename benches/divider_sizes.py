# ------------------------------------------------------------------------------------------------------------
# divider_sizes.py  div2 range against size in both modes at ss
# ------------------------------------------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/divider-sizes")
SCALES = (1.0, 0.5, 0.25)
MODES = (1, 0)
ROW = {1: 5.9, 0: 5.0}

# the bias and enable devices keep their size
KEEP = {"Nbiasdn", "Nbiasup", "Nenp", "Nenn"}
DEVICE = re.compile(r"^(N\w+)(.*?nfin=)(\d+)(.*)$")
FIGURE = re.compile(r"^(fmax_ghz|supply_ma|sweep_capped)\s*=\s*(\S+)\s*$", re.M)

CONFIG = """include = "signoff/arkquadpll.limits.toml"

[spice]
options = "method=trap"

[library]
cells = ["div2", "cml2cmos"]
schematic = "{folder}/{{cell}}.sp"
bench = "divider"
reason = "div2 size study at ss"

[[bench]]
name = "divider"
deck = "benches/divider.sp"
post = "build/venv/bin/python -m benches.dividerpost"
may_fail = ["tcross"]
minutes = 20
"""


def scaled_div2(text, scale):
    """div2's netlist with every latch, clock and switch device's fin count scaled, at least one fin."""
    lines = []
    for line in text.splitlines():
        found = DEVICE.match(line)
        if found and found.group(1) not in KEEP:
            fins = max(1, round(int(found.group(3)) * scale))
            line = f"{found.group(1)}{found.group(2)}{fins}{found.group(4)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(scale):
    folder = WORK / f"x{scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "div2.sp").write_text(scaled_div2((ROOT / "spice/div2.sp").read_text(), scale))
    shutil.copy(ROOT / "spice/cml2cmos.sp", folder / "cml2cmos.sp")
    config = folder / "divider.toml"
    config.write_text(CONFIG.format(folder=folder.as_posix()))
    return config


def run(scale, mode):
    config = WORK / f"x{scale:g}" / "divider.toml"
    out = WORK / f"x{scale:g}-ccm{mode}"
    command = ["signoff", "sim", str(config), "divider", "--corner", "ss", "--at", f"ccm={mode}", "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("spec/divider/*/run.log"))
    if done.returncode != 0 or len(logs) != 1:
        raise RuntimeError(f"x{scale:g} ccm={mode}: signoff sim failed\n{done.stdout}{done.stderr}")
    figures = {name: float(value) for name, value in FIGURE.findall(logs[0].read_text(errors="replace"))}
    if set(figures) != {"fmax_ghz", "supply_ma", "sweep_capped"} or figures["sweep_capped"] != 0:
        raise RuntimeError(f"x{scale:g} ccm={mode}: the log gives {figures}")
    post = (logs[0].parent / "post.log").read_text(errors="replace")
    figures["cpu_s"] = float(re.search(r"cpu_s\s*=\s*(\S+)", post).group(1))
    return figures


def current_at(points, target):
    """Supply current at which fmax reaches target, by log-log interpolation between sizes, or None outside them."""
    points = sorted(points)
    for (current_a, fmax_a), (current_b, fmax_b) in zip(points, points[1:]):
        if min(fmax_a, fmax_b) <= target <= max(fmax_a, fmax_b) and fmax_a != fmax_b:
            share = math.log(target / fmax_a) / math.log(fmax_b / fmax_a)
            return math.exp(math.log(current_a) + share * math.log(current_b / current_a))
    return None


def main():
    parser = argparse.ArgumentParser(description="div2 range against size in both modes at ss")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    jobs = parser.parse_args().jobs
    for scale in SCALES:
        prepare(scale)
    cases = [(scale, mode) for scale in SCALES for mode in MODES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case), cases)))

    print("| size | fmax CCM = 1 (GHz) | fmax CCM = 0 (GHz) | ratio | current CCM = 1 (mA) | current CCM = 0 (mA) | cpu (s) |")
    print("|---|---|---|---|---|---|---|")
    for scale in SCALES:
        on, off = results[(scale, 1)], results[(scale, 0)]
        print(f"| {scale:g} | {on['fmax_ghz']:.2f} | {off['fmax_ghz']:.2f} | {on['fmax_ghz'] / off['fmax_ghz']:.3f} "
              f"| {on['supply_ma']:.3f} | {off['supply_ma']:.3f} | {on['cpu_s'] + off['cpu_s']:.0f} |")
    for mode in MODES:
        points = [(results[(scale, mode)]["supply_ma"], results[(scale, mode)]["fmax_ghz"]) for scale in SCALES]
        current = current_at(points, ROW[mode])
        where = f"{current:.3f} mA" if current else "outside the sizes run"
        print(f"CCM = {mode} reaches {ROW[mode]} GHz at {where}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, AttributeError) as error:
        print(f"divider size study failed: {error}", file=sys.stderr)
        sys.exit(1)

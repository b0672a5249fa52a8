# ------------------------------------------------------------------------------------------------------------
# divider_sizes.py  div2 range against size in both modes at ss
# ------------------------------------------------------------------------------------------------------------
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/divider-sizes")
SCALES = (1.0, 0.5, 0.375, 0.25)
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


def run(scale, mode, reuse):
    config = WORK / f"x{scale:g}" / "divider.toml"
    out = WORK / f"x{scale:g}-ccm{mode}"
    command = ["signoff", "sim", str(config), "divider", "--corner", "ss", "--at", f"ccm={mode}", "-j", "1",
               "--out", str(out)]
    logs = sorted(out.glob("spec/divider/*/run.log"))
    if not (reuse and len(logs) == 1 and "fmax_ghz" in logs[0].read_text(errors="replace")):
        # signoff sim exits non-zero on a missed row too, so the run is judged by its log
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        logs = sorted(out.glob("spec/divider/*/run.log"))
        if len(logs) != 1:
            raise RuntimeError(f"x{scale:g} ccm={mode}: signoff sim failed\n{done.stdout}{done.stderr}")
    figures = {name: float(value) for name, value in FIGURE.findall(logs[0].read_text(errors="replace"))}
    if set(figures) != {"fmax_ghz", "supply_ma", "sweep_capped"}:
        raise RuntimeError(f"x{scale:g} ccm={mode}: the log gives {figures}")
    post = (logs[0].parent / "post.log").read_text(errors="replace")
    figures["cpu_s"] = float(re.search(r"cpu_s\s*=\s*(\S+)", post).group(1))
    return figures


def fins(text):
    """Fin counts of the master latch's load, sense, hold, clock and switch devices."""
    count = {found.group(1): int(found.group(3)) for found in map(DEVICE.match, text.splitlines()) if found}
    return "/".join(str(count[name]) for name in ("Nloadip", "Nsenip", "Nholdip", "Nclksi", "Nswip"))


def top(figures):
    """fmax as printed, marked where the search stopped at its 40 GHz cap."""
    return f"{figures['fmax_ghz']:.2f}" + (" or more (cap)" if figures["sweep_capped"] else "")


def main():
    parser = argparse.ArgumentParser(description="div2 range against size in both modes at ss")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="keep runs already in build/divider-sizes")
    arguments = parser.parse_args()
    for scale in SCALES:
        prepare(scale)
    cases = [(scale, mode) for scale in SCALES for mode in MODES]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case, arguments.reuse), cases)))

    print("| size | fins load/sense/hold/clock/switch | fmax CCM = 1 (GHz) | fmax CCM = 0 (GHz) | ratio "
          "| current at 4.8 GHz, CCM = 1 (mA) | current at 4.8 GHz, CCM = 0 (mA) | cpu (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for scale in SCALES:
        on, off = results[(scale, 1)], results[(scale, 0)]
        ratio = f"{on['fmax_ghz'] / off['fmax_ghz']:.3f}" if off["fmax_ghz"] > 0 else "-"
        netlist = (WORK / f"x{scale:g}" / "div2.sp").read_text()
        print(f"| {scale:g} | {fins(netlist)} | {top(on)} | {top(off)} | {ratio} "
              f"| {on['supply_ma']:.3f} | {off['supply_ma']:.3f} | {on['cpu_s'] + off['cpu_s']:.0f} |")

    # least current that meets each mode's row, and the most that misses it
    for mode in MODES:
        runs = sorted((results[(scale, mode)]["supply_ma"], results[(scale, mode)]["fmax_ghz"]) for scale in SCALES)
        meets = [current for current, fmax in runs if fmax >= ROW[mode]]
        misses = [current for current, fmax in runs if fmax < ROW[mode]]
        least = f"{min(meets):.3f} mA" if meets else "none of the sizes"
        most = f"{max(misses):.3f} mA" if misses else "none of the sizes"
        print(f"CCM = {mode}, {ROW[mode]} GHz: met down to {least}, missed at {most}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, AttributeError) as error:
        print(f"divider size study failed: {error}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------------------------------------
# flow.py  Slack, routing and derate of the logic's flow
# ------------------------------------------------------------------------------------------------------------
import json
import math
import os
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.sh"
DESIGN = "asap7/arkquadpll_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class FlowError(RuntimeError):
    """The flow did not finish, or left a report that cannot be read."""


# ============================================================================================================
# Slack
# ============================================================================================================
def read_json(path, what):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        raise FlowError(f"no readable {what} {path}: {error}") from None


def read_slack(path, check):
    """Worst slack in ns over the path groups of one report_checks json file, all of the given check."""
    report = read_json(path, "timing report")
    paths = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(paths, list) or not paths:
        raise FlowError(f"{path} holds no timed path")
    worst = math.inf
    for entry in paths:
        if not isinstance(entry, dict) or entry.get("path_type") != CHECKS[check]:
            raise FlowError(f"{path} holds a path that is not a {check} check")
        slack = entry.get("slack")
        if not isinstance(slack, (int, float)) or isinstance(slack, bool) or not math.isfinite(slack):
            raise FlowError(f"{path} holds a path with no slack")
        worst = min(worst, slack)
    return worst * 1e9


# ============================================================================================================
# Routing
# ============================================================================================================
def read_violations(metrics_path, drc_path):
    """Detailed-routing violations from the router's metrics, which must agree with its DRC report."""
    metrics = read_json(metrics_path, "routing metrics")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path} gives no violation count")
    try:
        listed = Path(drc_path).read_text().count("violation type:")
    except OSError as error:
        raise FlowError(f"no routing DRC report {drc_path}: {error}") from None
    if listed != count:
        raise FlowError(f"the router counts {count} violations and its report lists {listed}")
    return count


# ============================================================================================================
# Derate
# ============================================================================================================
def read_derate(sdc_path):
    """Least on-chip-variation derate in %, early and late, over cell and net delays, from the final SDC."""
    try:
        lines = Path(sdc_path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"no final SDC {sdc_path}: {error}") from None
    margins = {}
    for line in lines:
        if line.split()[:1] != ["set_timing_derate"]:
            continue
        try:
            words = shlex.split(line, comments=True)
        except ValueError:
            raise FlowError(f"unreadable derate in {sdc_path}: {line.strip()}") from None
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if "-cell_check" in flags:
            continue
        sides = flags & {"-early", "-late"}
        try:
            value = float(values[0])
        except (IndexError, ValueError):
            raise FlowError(f"unreadable derate in {sdc_path}: {line.strip()}") from None
        if len(sides) != 1 or not math.isfinite(value):
            raise FlowError(f"unreadable derate in {sdc_path}: {line.strip()}")
        side = sides.pop()[1:]
        margin = (1 - value if side == "early" else value - 1) * 100
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for kind in kinds:
            key = (side, kind[1:])
            margins[key] = min(margins.get(key, math.inf), margin)
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell_delay", "net_delay")
               if (side, kind) not in margins]
    if missing:
        raise FlowError(f"{sdc_path} sets no derate for {', '.join(missing)}")
    return min(margins.values())


# ============================================================================================================
# Figures of one run
# ============================================================================================================
def read_figures(work):
    reports = Path(work) / "reports" / DESIGN
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = read_slack(reports / f"6_{corner}_{check}.json", check)
    figures["route_violations"] = read_violations(Path(work) / "logs" / DESIGN / "5_2_route.json",
                                                  reports / "5_route_drc.rpt")
    figures["derate_pct"] = read_derate(Path(work) / "results" / DESIGN / "6_final.sdc")
    return figures


def run(work):
    log = Path(work).parent / f"{Path(work).name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as file:
        done = subprocess.run([str(SCRIPT), str(work)], stdout=file, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text().splitlines()[-5:]
        raise FlowError(f"the flow stopped with code {done.returncode}, see {log}: " + " | ".join(tail))
    if not (Path(work) / "results" / DESIGN / "6_final.gds").is_file():
        raise FlowError("the flow wrote no final GDS")
    return read_figures(work)


def main():
    started = time.process_time()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    try:
        figures = run(out / "flow")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

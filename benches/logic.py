# ------------------------------------------------------------------------------------------------------------
# logic.py  cocotb bench of the control logic on Icarus
# ------------------------------------------------------------------------------------------------------------
import json
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sync2.sv", "rtl/edge_meter.sv", "rtl/ctrl.sv"]
TOP = "ctrl"
CASES = [
    "reset",
    "search_ratio8_tt", "search_ratio8_ss", "search_ratio8_ff",
    "search_ratio7_tt", "search_ratio7_ss", "search_ratio7_ff",
    "between_bands_lower", "between_bands_upper",
    "unreachable", "end_band", "end_band_low",
    "ratio_switch", "slipping_loop", "missing_ref_edge", "missing_ref_edge_recal",
    "registers",
]


class BenchError(RuntimeError):
    """The simulator did not run, or left no usable results."""


def parse_results(path, expected):
    """Failures and cases run from a cocotb results file; every expected case must be there exactly once."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results in {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in outcome:
            raise BenchError(f"case {name} is reported twice")
        failed = case.find("failure") is not None or case.find("error") is not None
        if case.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        outcome[name] = failed
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError(f"cases missing from the results: {', '.join(missing)}")
    extra = [name for name in outcome if name not in expected]
    if extra:
        raise BenchError(f"unexpected cases in the results: {', '.join(extra)}")
    return sum(outcome.values()), len(outcome), [name for name, failed in outcome.items() if failed]


def read_figures(path):
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, ValueError) as error:
        raise BenchError(f"no figures from the bench in {path}: {error}") from None
    for key in ("unknown_outputs", "unreachable_flagged"):
        if not isinstance(data.get(key), int) or isinstance(data.get(key), bool):
            raise BenchError(f"figure {key} missing or not a whole number in {path}")
    return data


def run(out):
    from cocotb_tools.runner import get_runner

    out.mkdir(parents=True, exist_ok=True)
    figures = out / "figures.json"
    results = out / "results.xml"
    for stale in (figures, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOP, build_dir=out / "sim",
                     timescale=("1ps", "1ps"), always=True, log_file=out / "build.log")
    except Exception as error:
        raise BenchError(f"Icarus build failed: {error}") from None

    path = [str(ROOT)] + [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    env = {"PYTHONPATH": os.pathsep.join(path), "LOGIC_FIGURES": str(figures)}
    try:
        runner.test(test_module="tb.ctrl_tb", hdl_toplevel=TOP, build_dir=out / "sim", test_dir=out,
                    results_xml=str(results), extra_env=env, log_file=out / "sim.log", seed=1)
    except Exception as error:
        raise BenchError(f"simulation failed: {error}") from None
    return parse_results(results, CASES), read_figures(figures)


def main():
    started = time.process_time()
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        (failures, cases, failed), figures = run(out)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"failed: {name}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unreachable_flagged = {figures['unreachable_flagged']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings
# ------------------------------------------------------------------------------------------------------------
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/arkquadpll.toml"
BENCHES = ["bias", "pfd", "pump", "div78", "buffer", "startup", "ring", "divider"]

# signoff sets a parameter only on a deck that names it. The ring and start-up decks name rscale and cscale and
# echo both, so the resistors of the bias and vco cells move with them. No other block deck names either.
SCALED = ["startup", "ring"]
ECHOED = {"ring": "ring_scales", "startup": "start_scales"}

# The quad bench runs one mode at the crossings, and its seed scans come first because they take longest.
BENCH_SETTINGS = {"quad": ["ccm=1"]}
FIRST = ["quad", "startup", "ring"]

# A row with its own temp, vdd or scales in at runs there as well, unless the command line sets that value, so
# every run sets all four that its deck names. A row kept for one crossing is left out of the others' tables.
CORNER = {"ss": {"temp": "125", "vdd": "0.665", "rscale": "1.2", "cscale": "1.2"},
          "ff": {"temp": "-40", "vdd": "0.735", "rscale": "0.8", "cscale": "0.8"}}
OWN_ROWS = {"crossing_bias_slow_cold": "slow-cold", "band_low_fast_crossing": "fast-ring",
            "band_high_slow_crossing": "slow-ring"}

CROSSINGS = [
    ("slow-cold", "ss, -40 C, 0.665 V", "ss", ["temp=-40"], BENCHES),
    ("fast-hot-low", "ff, 125 C, 0.665 V", "ff", ["temp=125", "vdd=0.665"], BENCHES),
    ("slow-rc-low", "ss, R and C -20 %", "ss", ["rscale=0.8", "cscale=0.8"], SCALED),
    ("fast-rc-high", "ff, R and C +20 %", "ff", ["rscale=1.2", "cscale=1.2"], SCALED),
    ("fast-ring", "ss, -40 C, 0.735 V, R and C -20 %", "ss",
     ["temp=-40", "vdd=0.735", "rscale=0.8", "cscale=0.8"], SCALED + ["quad"]),
    ("slow-ring", "ff, 125 C, 0.665 V, R and C +20 %", "ff",
     ["temp=125", "vdd=0.665", "rscale=1.2", "cscale=1.2"], SCALED + ["quad"]),
]

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")
STOP = re.compile(r"(?:doAnalyses: )?(?:TRAN: +)?Timestep too small; time = (\S+), timestep = \S+: "
                  r"trouble with node \"([^\"]+)\"(?:, tran simulation\(s\) aborted)?", re.I)
SCALES = re.compile(r"^(\w+_scales) rscale (\S+) cscale (\S+)\s*$", re.M)


class CrossingError(Exception):
    pass


def rows(text):
    """(row, verdict, detail) for every row line of a signoff sim output; an output without one fails."""
    found = [ROW.match(line) for line in text.splitlines()]
    found = [(match[1], match[2], match[3].strip()) for match in found if match]
    if not found:
        raise CrossingError("the run printed no row")
    return found


def settings(crossing, bench):
    """The --at settings of one bench at one crossing, or None where the crossing doesn't run that bench."""
    _, _, corner, moved, benches = crossing
    if bench not in benches:
        return None
    values = {name: value for name, value in CORNER[corner].items() if bench in SCALED or name in ("temp", "vdd")}
    values.update(item.split("=", 1) for item in moved)
    return [f"{name}={value}" for name, value in values.items()] + BENCH_SETTINGS.get(bench, [])


def kept(crossing, found):
    """The rows of one run without those kept for another crossing."""
    return [row for row in found if OWN_ROWS.get(row[0], crossing[0]) == crossing[0]]


def deck_scales(log, bench):
    """The rscale and cscale that one run's deck echoed into its log."""
    found = [(rscale, cscale) for name, rscale, cscale in SCALES.findall(log) if name == ECHOED[bench]]
    if len(found) != 1:
        raise CrossingError(f"the log holds {len(found)} {ECHOED[bench]} lines, not one")
    try:
        return tuple(float(value) for value in found[0])
    except ValueError:
        raise CrossingError(f"the {ECHOED[bench]} line holds {found[0]}, not two numbers") from None


def scale_check(logs, bench, moved):
    """The scales that every run of a scaled deck used, as text for the table. A run whose deck echoed another
    value than the crossing set, or echoed none, fails."""
    if not logs:
        raise CrossingError(f"no run log of bench {bench}")
    wanted = {name: float(value) for name, _, value in (item.partition("=") for item in moved)}
    used = {deck_scales(log, bench) for log in logs}
    if len(used) != 1:
        raise CrossingError(f"the runs of bench {bench} used different scales: {sorted(used)}")
    rscale, cscale = used.pop()
    for name, value in (("rscale", rscale), ("cscale", cscale)):
        if name in wanted and wanted[name] != value:
            raise CrossingError(f"the deck ran with {name} {value:g}, where the crossing sets {wanted[name]:g}")
    return f"deck ran with rscale {rscale:g} and cscale {cscale:g}"


def run(crossing, bench):
    name, _, corner, moved, _ = crossing
    out = Path(f"build/signoff/cross-{name}-{bench}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for setting in settings(crossing, bench):
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        found = kept(crossing, rows(done.stdout))
    except CrossingError:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        return [(bench, "not measured", " ".join(tail) or f"signoff exited with {done.returncode}")]
    if bench not in ECHOED:
        return found
    logs = [path.read_text(errors="replace") for path in sorted(out.glob(f"spec/{bench}/*/run.log"))]
    try:
        used = scale_check(logs, bench, moved)
    except CrossingError as error:
        return [(row, "not measured", f"{error}; {detail}") for row, _, detail in found]
    return [(row, verdict, f"{detail}; {used}") for row, verdict, detail in found]


def plain(text):
    """The solver's stop message in words of the table's own, with its time and node."""
    words = "the transient stopped on a time step too small at {} s, node {}"
    text = STOP.sub(lambda match: words.format(match[1], match[2]), text)
    return re.sub(r"timestep too small", "time step too small", text, flags=re.I)


def literal(text):
    """Text for a table cell, with the underscores that end a word escaped, since the run folders' names
    (ss_temp_-40.0) would read as link targets."""
    return re.sub(r"(?<=\w)_(?=[^\w]|$)", r"\\_", text)


def table(results, run):
    lines = [".. Generated by benches/crossings.py (make crossings); edit the script, not this file.", "",
             f"The rows below come from {run}. The settings column gives every parameter that the run set.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 16 16 12 10 46", "",
             "   * - Crossing", "     - Settings", "     - Row", "     - Verdict", "     - Figure"]
    for crossing, bench, found in results:
        moved = ", ".join(settings(crossing, bench))
        for row, verdict, detail in found:
            lines += [f"   * - {crossing[1]}", f"     - {moved}", f"     - {row}", f"     - {verdict}",
                      f"     - {literal(plain(detail))}"]
    return "\n".join(lines) + "\n"


def all_runs():
    """Every (crossing, bench) run, in the table's order."""
    return [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES + ["quad"]
            if settings(crossing, bench) is not None]


def start_order(work):
    """The runs with the slowest benches first, so that they don't end the pool alone."""
    rank = {bench: index for index, bench in enumerate(FIRST)}
    return sorted(work, key=lambda item: rank.get(item[1], len(FIRST)))


def run_name(jobs):
    """The commit that the runs simulate, and how many ran at once. A tree with changes to tracked files is
    named as such, since its cells may not be the commit's."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode or changed.returncode or not head.stdout.strip():
        raise CrossingError("git can't name the commit that the runs simulate")
    commit = head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")
    runs = "1 signoff sim run" if jobs == 1 else f"{jobs} signoff sim runs"
    return f"benches/crossings.py (make crossings) on commit {commit}, schematics, {runs} at a time"


def main(target, jobs):
    name = run_name(jobs)
    work = all_runs()
    started = start_order(work)
    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(lambda item: run(*item), started))
    results = sorted(((crossing, bench, rows_found) for (crossing, bench), rows_found in zip(started, found)),
                     key=lambda result: work.index(result[:2]))
    Path(target).write_text(table(results, name))
    missed = sum(verdict != "met" for _, _, rows_found in results for _, verdict, _ in rows_found)
    print(f"{len(work)} runs, {missed} rows not met; table in {target}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/crossings_table.rst", int(sys.argv[2]) if len(sys.argv) > 2 else 3)

"""The flow bench: the controller through the stock OpenROAD flow on ihp-sg13g2 (flow/run.sh), and
its figures read from what the flow wrote.

- setup_slack_ns, hold_slack_ns: the least slack of the paths that OpenSTA reports for setup (max)
  and hold (min) over both library corners, in the flow's final session (extracted parasitics, the
  5 % derate, propagated clocks);
- drc_errors: the violations left by the detailed router and its antenna check, and the markers of
  the kit's DRC decks (main and extra rules) on the final GDS;
- derate_pct: the on-chip-variation derate in the constraints that the final session held, as
  OpenSTA wrote them back: the least of 1 - early and late - 1 over cell and net delays.

Every report must be there and read whole before any figure is printed; otherwise the bench prints
no figure and exits 1.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import cpu as pool

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
DESIGN = "ihp-sg13g2/controller/base"
CORNERS = ("slow", "fast")
DECKS = {"main": "tables 'main' completed", "extra": "maximum ruleSet completed"}


class FlowError(RuntimeError):
    """A flow that failed, or a report of it that is missing or can't be read."""


def read(path):
    """A report's text; a missing report is an error."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no report {path}: {error.strerror}") from None


# TIMING
PATH = re.compile(r"^Startpoint: ", re.M)
PATH_TYPE = re.compile(r"^Path Type: (max|min)$", re.M)
CORNER = re.compile(r"^Corner: (\S+)$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$", re.M)


def path_slacks(text):
    """[(path type, corner, slack in ns)] of every path in OpenSTA's report_checks text, full format."""
    blocks = PATH.split(text)[1:]
    if not blocks:
        raise FlowError("the timing report holds no path")
    paths = []
    for number, block in enumerate(blocks, 1):
        kind, corner, slack = PATH_TYPE.findall(block), CORNER.findall(block), SLACK.findall(block)
        if len(kind) != 1 or len(corner) != 1 or len(slack) != 1:
            raise FlowError(f"path {number} of the timing report has no single path type, corner and slack")
        paths.append((kind[0], corner[0], float(slack[0])))
    return paths


def worst_slack(paths, kind, corners=CORNERS):
    """(least slack over the corners, {corner: least slack}) of the paths of one type: max for setup,
    min for hold. Each corner must have been reported."""
    by_corner = {corner: [slack for k, c, slack in paths if k == kind and c == corner] for corner in corners}
    missing = [corner for corner, slacks in by_corner.items() if not slacks]
    if missing:
        raise FlowError(f"the timing report has no {kind} path at {', '.join(missing)}")
    least = {corner: min(slacks) for corner, slacks in by_corner.items()}
    return min(least.values()), least


# DERATE
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}


def derate_pct(sdc):
    """The derate in percent that the written constraints put on every cell and net delay, early and
    late, clock and data, rise and fall: the least of 1 - early and late - 1. Derates on named cells
    or instances are left out; a delay without a design-wide derate is an error."""
    factors = {}
    for line in re.findall(r"^set_timing_derate\b(.*)$", sdc, re.M):
        words = line.split()
        if any(word.startswith("[") for word in words):
            continue  # on named cells or instances only
        flags, value = set(words[:-1]), words[-1] if words else ""
        try:
            value = float(value)
        except ValueError:
            raise FlowError(f"a derate without a number: set_timing_derate{line}") from None
        if flags - DERATE_FLAGS or len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"a derate that can't be read: set_timing_derate{line}")
        side = "early" if "-early" in flags else "late"
        types = [t for t in ("cell_delay", "net_delay", "cell_check") if f"-{t}" in flags] or ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in flags] or ["rise", "fall"]
        for kind in types:
            for path in paths:
                for edge in edges:
                    factors[(kind, path, edge, side)] = value
    needed = [(kind, path, edge, side) for kind in ("cell_delay", "net_delay") for path in ("clock", "data")
              for edge in ("rise", "fall") for side in ("early", "late")]
    missing = [key for key in needed if key not in factors]
    if missing:
        raise FlowError(f"no design-wide derate on {' '.join(missing[0])} delays and {len(missing) - 1} more")
    least = min((1 - factors[key]) * 100 if key[3] == "early" else (factors[key] - 1) * 100 for key in needed)
    return round(least, 6)  # the factors are written to four places


# VIOLATIONS
def route_violations(log, report):
    """Violations left after detailed routing: the router's last count, which its report must match,
    and the nets that the antenna check after it found."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router's log has no final count of violations")
    marked = len(re.findall(r"^violation type: ", report, re.M))
    if marked != int(counts[-1]):
        raise FlowError(f"the detailed router counted {counts[-1]} violations but its report holds {marked}")
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antennas:
        raise FlowError("the detailed router's log has no antenna check")
    return int(counts[-1]), int(antennas[-1])


def deck_markers(lyrdb):
    """Markers in a KLayout report database. One that declares no rule has not run."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as error:
        raise FlowError(f"a DRC report that can't be read: {error}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None or not len(categories):
        raise FlowError("a DRC report with no rules")
    try:
        return sum(int(item.findtext("multiplicity") or 1) for item in items.findall("item"))
    except ValueError:
        raise FlowError("a DRC report with a marker count that is no number") from None


def deck_finished(output, name):
    """The deck's output must end with its completion line."""
    if DECKS[name] not in output:
        raise FlowError(f"the kit's {name} DRC deck did not run to its end")


# THE BENCH
def figures(work=None):
    """The flow's figures and the lines that tell where they came from, from the reports under work
    (default build/flow)."""
    work = work or WORK
    reports, logs, results = (work / part / DESIGN for part in ("reports", "logs", "results"))
    timing = read(reports / "6_figures.rpt")
    paths = path_slacks(timing)
    setup, setup_at = worst_slack(paths, "max")
    hold, hold_at = worst_slack(paths, "min")
    derate = derate_pct(read(reports / "6_figures.sdc"))
    routed, antennas = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    markers = {}
    for name in DECKS:
        deck_finished(read(work / "drc" / f"{name}.out"), name)
        markers[name] = deck_markers(read(work / "drc" / f"{name}.lyrdb"))
    metrics = json.loads(read(logs / "6_report.json"))
    checks = timing.split("Startpoint:")[0].strip()
    notes = [
        "setup slack (ns): " + ", ".join(f"{c} {s:.4f}" for c, s in setup_at.items()),
        "hold slack (ns): " + ", ".join(f"{c} {s:.4f}" for c, s in hold_at.items()),
        f"violations: detailed route {routed}, antenna nets {antennas}, "
        + ", ".join(f"kit deck {name} {count}" for name, count in markers.items()),
        f"cells: {metrics['finish__design__instance__count__stdcell']} standard cells, "
        f"{metrics['finish__design__instance__area__stdcell']:.0f} um2 of cells, "
        f"die {metrics['finish__design__die__area']:.0f} um2",
        "check_setup: " + ("clean" if not checks else " / ".join(checks.splitlines()[:5])),
    ]
    values = {"setup_slack_ns": setup, "hold_slack_ns": hold, "drc_errors": routed + antennas + sum(markers.values()),
              "derate_pct": derate}
    if not (results / "6_final.gds").is_file():
        raise FlowError("the flow wrote no final GDS")
    return values, notes


def run_flow(log):
    """flow/run.sh, its output in log: (exit code, wall seconds, CPU seconds of its processes).

    The flow runs two threads (NUM_CORES), so it holds two slots of the machine's pool."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with pool.slots(2, pool.LONG), open(log, "w") as output:
        code = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return code, wall, cpu


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wakto.flowbench", description="the controller's flow bench")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run, don't run the flow")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow_bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        timing = []
        if not arguments.reports_only:
            log = folder / "flow.log"
            code, wall, cpu = run_flow(log)
            if code != 0:
                tail = " / ".join(read(log).strip().splitlines()[-5:])
                raise FlowError(f"flow/run.sh exited with {code}: {tail}")
            timing = [f"flow/run.sh: wall {wall:.0f} s, CPU {cpu:.0f} s (user and system of all its processes)"]
        values, notes = figures()
        for name in ("6_figures.rpt", "6_figures.sdc"):
            shutil.copy(WORK / "reports" / DESIGN / name, folder / name)
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in timing + notes:
        print(f"* flow: {line}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

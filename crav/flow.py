"""Test logic through the stock OpenROAD flow, then slack, violations and power of the routed design."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "crav_counter"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
NUM_CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# report parsing

def worst_slack(text, kind):
    """The one 'worst slack max|min X' line of a report_worst_slack output."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"worst slack {kind} is '{found[0]}', so no path was timed")
    return float(found[0])


def setup_problems(text):
    """Lines of check_setup's warnings, such as unclocked registers or unconstrained endpoints."""
    return [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no corner to take the worst of")
    return min(values)


def route_violations(text):
    """Violations listed in the detailed route's DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("DRC report holds text but no 'violation type' entry")
    return count


def antenna_violations(text):
    found = re.findall(r"^antenna violations (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'antenna violations' line, found {len(found)}")
    return int(found[0])


def total_power_mw(text):
    """Total of a report_power table, from watts to milliwatts."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one 'Total' row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.01, abs_tol=1e-9):
        raise FlowError("power report's Total row does not add up")
    if total <= 0:
        raise FlowError("power report gives no power")
    return total * 1e3


def figures(reports):
    """Figure lines from the reports, a dict of name to text (None when missing)."""
    missing = [name for name, text in reports.items() if text is None]
    if missing:
        raise FlowError("missing report: " + ", ".join(sorted(missing)))
    for corner in TIMING_CORNERS:
        problems = setup_problems(reports[corner])
        if problems:
            raise FlowError(f"constraints at {corner}: " + "; ".join(problems))
    setup = worst(worst_slack(reports[corner], "max") for corner in TIMING_CORNERS)
    hold = worst(worst_slack(reports[corner], "min") for corner in TIMING_CORNERS)
    violations = route_violations(reports["drc"]) + antenna_violations(reports[POWER_CORNER])
    power = total_power_mw(reports[POWER_CORNER])
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"violations = {violations}",
        f"logic_power_mw = {power:.4f}",
    ]


# flow runs

def read_or_none(path):
    return path.read_text() if path.is_file() else None


def flow_make(flow_home, work, targets, log, extra_env=None):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
        *targets,
    ]
    env = dict(os.environ, **(extra_env or {}))
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{' '.join(targets)} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))


def run(work):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # Start from nothing, because the flow's make rules do not see a change of
    # configuration and would keep stale results.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    reports_dir = work / "reports" / PLATFORM / DESIGN / "base"

    flow_make(flow_home, work, ["finish"], work / "flow.log")

    reports = {"drc": read_or_none(reports_dir / "5_route_drc.rpt")}
    for corner in TIMING_CORNERS + (POWER_CORNER,):
        report = reports_dir / f"7_{corner}.rpt"
        flow_make(flow_home, work, ["run"], work / f"timing_{corner}.log", {
            "RUN_SCRIPT": str(TIMING_SCRIPT),
            "RUN_LOG_NAME_STEM": f"7_{corner}",
            "CRAV_CORNER": corner,
            "CRAV_REPORT": str(report),
            "CRAV_PATHS": str(reports_dir / f"7_{corner}_paths.rpt"),
        })
        reports[corner] = read_or_none(report)
    return figures(reports)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")

    start = time.monotonic()
    try:
        lines = run(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, in {work}", file=sys.stderr)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Corner crossings: each block's shortest bench between the CI corners, recorded in doc/crossings.rst."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
REPORT = "doc/crossings.rst"


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    figure: str
    unit: str
    low: float | None = None
    high: float | None = None
    row: str = ""
    close: float = 0.0
    # the sweep point whose run prints the figure; None for every run at a
    # point that no other target of the bench names
    point: str | None = None

    def met(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def margin(self, value):
        """Distance to the nearer bound, negative when missed; None for a printed figure."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else None

    def bound(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "none"


# close: a met figure nearer than this to its bound is listed as a narrow margin
TARGETS = {
    "vco": (
        Target("lo_vppd", "Vppd", low=0.6, row="lo_swing", close=0.03),
        Target("f0_ghz", "GHz"),
        Target("peak_oxide_v", "V", high=1.65, row="own target", close=0.03),
    ),
    "tune": (
        Target("f_min_ghz", "GHz", high=22.5, row="coverage_low", close=0.1),
        Target("f_max_ghz", "GHz", low=23.5, row="coverage_high", close=0.1),
    ),
    "modes": (Target("bracket_margin_pct", "%", low=0, row="modes_bracket", close=2),),
    "divider": (
        Target("vce_max_v", "V", high=1.5, row="divider_vce", close=0.05),
        Target("ratio", "", low=63.9, high=64.1, row="divider_mismatch", close=0.01),
        Target("no_lo_edges", "", high=0, row="no_lo_silent", point="drive_vppd_0"),
    ),
    "startup": (Target("t90_ns", "ns", high=15, row="startup", close=1),),
}

# crossing groups, as named in crossings/crossings.toml
PROCESS = ("ss_hot", "ff_cold", "ff_hot_low")
SUPPLY = ("ff_hot_vcc_low", "ss_cold_vcc_high")
PASSIVES = ("ff_passives_wcs", "ss_passives_bcs")

# the short list runs first
SHORT = [("vco", corner) for corner in PROCESS] + [("divider", corner) for corner in SUPPLY]
JOBS = (
    SHORT
    + [("vco", corner) for corner in PASSIVES]
    + [("divider", corner) for corner in PROCESS + PASSIVES]
    + [("modes", corner) for corner in PROCESS + PASSIVES]
    + [("startup", "ss_hot")]
    + [("tune", corner) for corner in PROCESS + PASSIVES]
)

def targets_at(bench, label):
    """The targets whose figures the run at sweep point label prints."""
    named = {target.point for target in TARGETS[bench] if target.point is not None}
    if label in named:
        return [target for target in TARGETS[bench] if target.point == label]
    return [target for target in TARGETS[bench] if target.point is None]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text, names):
    """The value printed as 'name = number' for each name; a name missing, repeated or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, rest = match.group(1), match.group(2).strip()
        if not re.fullmatch(NUMBER, rest):
            raise FigureError(f"{name}: garbled value '{rest}'")
        value = float(rest)
        if not math.isfinite(value):
            raise FigureError(f"{name}: value {rest} is not finite")
        if name in found:
            raise FigureError(f"{name}: printed more than once")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    return found


def run_folders(bench_dir, corner):
    """(sweep point, folder) of each run at one corner; signoff names a sweep point's folder CORNER_NAME_VALUE."""
    folders = []
    for folder in sorted(bench_dir.glob(f"{corner}*")):
        if folder.name == corner:
            folders.append(("", folder))
        elif folder.name.startswith(corner + "_") and folder.is_dir():
            folders.append((folder.name[len(corner) + 1:], folder))
    return folders


def read_job(out, bench, corner):
    """(sweep point, log path, figures or error text, op fallback) for every run of one job."""
    folders = run_folders(out / "spec" / bench, corner)
    if not folders:
        raise FigureError(f"no run of {bench} at {corner} under {out}")
    runs = []
    for label, folder in folders:
        names = [target.figure for target in targets_at(bench, label)]
        # a bench's post script prints its figures into post.log
        logs = [log for log in (folder / "run.log", folder / "post.log") if log.exists()]
        texts = [log.read_text(errors="replace") for log in logs]
        try:
            figures = parse_figures("\n".join(texts), names)
        except FigureError as error:
            figures = str(error)
        fallback = any("Transient op started" in text for text in texts)
        printed_in = logs[-1] if logs else folder / "run.log"
        runs.append((label, printed_in, figures, fallback))
    return runs


def job_dir(bench, corner):
    return ROOT / OUT / f"{bench}-{corner}"


def sim_command(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
            "--out", str(out.relative_to(ROOT)), "-j", "1"]


def run_job(bench, corner):
    out = job_dir(bench, corner)
    log = out.with_suffix(".sim.log")
    command = sim_command(bench, corner, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        handle.write(f"{' '.join(command)}\nfrom {git_state()}\n")
        handle.flush()
        code = subprocess.call(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        handle.write(f"exit {code}\n")
    print(f"crossings: {bench} at {corner} exit {code}", flush=True)
    return code


def load_corners(config=ROOT / CONFIG):
    data = tomllib.loads(config.read_text())
    return {corner["name"]: corner for corner in data.get("corner", [])}


DESIGN = ("spice", "benches", "signoff", "crossings")


def design_commit(commit="HEAD"):
    """The last commit at or before this one that changed a design file."""
    try:
        return subprocess.run(["git", "log", "-1", "--format=%h", commit, "--", *DESIGN], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip() or None
    except (OSError, subprocess.CalledProcessError):
        return None


def git_state():
    commit = design_commit()
    if commit is None:
        return "an unknown commit"
    try:
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        dirty = "unknown"
    return f"commit {commit}" + (" with local changes" if dirty else "")


def normalized(source):
    """A recorded 'commit X' as the design commit that X ran, so script-only commits do not count."""
    match = re.fullmatch(r"commit (\w+)(.*)", source)
    if not match:
        return source
    return f"commit {design_commit(match.group(1)) or match.group(1)}{match.group(2)}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def corner_rows(corners, names):
    rows = []
    for name in names:
        corner = corners[name]
        rows.append((name, corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"),
                     corner.get("cap", "typ"), f"{corner['vdd']:g}", f"{corner['params']['vcc']:g}",
                     f"{corner['temp']:g}"))
    return rows


def sim_record(out, bench, corner):
    """The commit that a job ran from and the exit code of its signoff sim, from the job's own log."""
    log = out / f"{bench}-{corner}.sim.log"
    lines = log.read_text().splitlines() if log.exists() else []
    source = lines[1][len("from "):] if len(lines) > 1 and lines[1].startswith("from ") else "an unknown commit"
    code = lines[-1][len("exit "):] if lines and lines[-1].startswith("exit ") else "unknown"
    return source, code


def collect(out, jobs):
    """Result rows, misses, jobs without results and the commits that the runs were made from."""
    rows, misses, narrow, absent, sources = [], [], [], [], set()
    for bench, corner in jobs:
        source, code = sim_record(out, bench, corner)
        try:
            runs = read_job(out / f"{bench}-{corner}", bench, corner)
        except FigureError:
            runs = []
        # a job still running, or stopped before signoff sim returned, has no exit code yet
        if not runs or code == "unknown":
            absent.append((bench, corner))
            continue
        sources.add(normalized(source))
        if code != "0":
            misses.append(f"signoff sim of the {bench} bench at {corner} ended with exit code {code} "
                          f"(build/crossings/{bench}-{corner}.sim.log).")
        for label, log, figures, fallback in runs:
            where = str(log.relative_to(ROOT) if log.is_relative_to(ROOT) else log)
            if fallback:
                misses.append(f"The {bench} bench at {corner}{' ' + label if label else ''} took its "
                              "operating point from the transient fallback.")
            if isinstance(figures, str):
                rows.append((bench, corner, label or "-", "-", "none", "", "-", "-", "missing", where))
                misses.append(f"The {bench} bench at {corner}{' ' + label if label else ''} gave no "
                              f"figures ({figures}).")
                continue
            for target in targets_at(bench, label):
                value = figures[target.figure]
                verdict = "met" if target.met(value) else "missed"
                if target.low is None and target.high is None:
                    verdict = "-"
                unit = f" {target.unit}" if target.unit else ""
                margin = target.margin(value)
                rows.append((bench, corner, label or "-", target.figure, f"{value:.5g}", target.unit,
                             target.bound(), "-" if margin is None else f"{margin:.3g}", verdict, where))
                if verdict == "met" and margin < target.close:
                    narrow.append(f"{target.figure} of the {bench} bench at {corner}"
                                  f"{' ' + label if label else ''} is {value:.5g}{unit}, within "
                                  f"{margin:.2g}{unit} of {target.bound()}{unit}.")
                if verdict == "missed":
                    misses.append(f"{target.figure} of the {bench} bench at {corner}"
                                  f"{' ' + label if label else ''} is {value:.5g}{unit}, "
                                  f"against {target.bound()}{unit} ({target.row}).")
    return rows, misses, narrow, absent, sorted(sources)


def write_report(out, jobs, corners, path):
    rows, misses, narrow, absent, sources = collect(out, jobs)
    lines = [
        ".. Generated by python3 -m crav.crossings (make crossings) from the runs in build/crossings.",
        ".. Edit crav/crossings.py or crossings/crossings.toml and rerun, not this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "CI judges every row at tt, ss_cold and ff_hot. Those corners pair the slow process with",
        "the cold and the low supplies and the fast process with the heat and the high supplies.",
        "The crossings below take the pairs apart, within the supply and temperature ranges of the",
        "specification, and run each block's shortest bench there once. They are not part of CI,",
        "and make crossings reruns them all.",
        "",
        "The oscillator benches simulate the extracted core (layout/crav_core.tcl, capacitance",
        "only, with the leads in crav_tank), and every other block is a schematic with estimated",
        "wire loads. The circuits, benches and configurations were those of "
        f"{', '.join(sources) or 'no commit yet'}.",
        "",
        "Corners",
        "-------",
        "",
        "The bipolars follow the MOS process at every crossing. VCC is the divider's supply.",
        "",
    ]
    used = [name for name in corners if any(name == corner for _, corner in jobs)]
    lines += table(("Corner", "MOS", "HBT", "Res", "Cap", "VDD (V)", "VCC (V)", "Temp (C)"),
                   corner_rows(corners, used))
    lines += [
        "",
        "Results",
        "-------",
        "",
        "Each figure is held to the specification's row at the crossing, or to our own target.",
        "",
    ]
    lines += table(("Bench", "Figure", "Unit", "Target", "Close", "Row"),
                   [(bench, target.figure, target.unit, target.bound(), f"{target.close:g}" if target.close else "-",
                     target.row or "-")
                    for bench, targets in TARGETS.items() for target in targets])
    lines += [
        "",
        "The vco bench runs at VTUNE 0.1 and 1.1 V. The margin is the distance to the nearer",
        "bound in the figure's unit, negative for a miss. Each row names the log that printed",
        "the figure.",
        "",
    ]
    lines += table(("Bench", "Corner", "Run", "Figure", "Value", "Unit", "Target", "Margin", "Verdict", "Log"), rows) if rows \
        else ["No run has finished yet."]
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["Every figure that was run meets its target."]
    if narrow:
        lines += ["", "Narrow margins", "--------------", "",
                  "These figures are met, but lie closer to their bound than the Close value of their target:",
                  ""]
        lines += [f"- {line}" for line in narrow]
    if absent:
        lines += ["", "Not run", "-------", "", "These benches have no finished run in build/crossings:", ""]
        lines += [f"- {bench} at {corner}" for bench, corner in absent]
    path.write_text("\n".join(lines) + "\n")
    return misses, absent


def pick_jobs(benches, corners, short=False):
    jobs = [job for job in (SHORT if short else JOBS)
            if (not benches or job[0] in benches) and (not corners or job[1] in corners)]
    if not jobs:
        raise SystemExit("crossings: no job matches")
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crav.crossings")
    parser.add_argument("--bench", action="append", default=[], help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", default=[], help="only this crossing (repeatable)")
    parser.add_argument("--short", action="store_true", help="only the short list")
    parser.add_argument("--missing", action="store_true", help="only jobs without a finished run")
    parser.add_argument("--report-only", action="store_true", help="write the report from earlier runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    corners = load_corners()
    unknown = {corner for _, corner in JOBS} - set(corners)
    if unknown:
        raise SystemExit(f"crossings: {CONFIG} lacks {', '.join(sorted(unknown))}")
    jobs = pick_jobs(set(args.bench), set(args.corner), args.short)
    if args.missing:
        jobs = [job for job in jobs if sim_record(ROOT / OUT, *job)[1] == "unknown"]

    if not args.report_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda job: run_job(*job), jobs))

    # the report always covers the whole plan, so a subset run shows what is still missing
    misses, absent = write_report(ROOT / OUT, JOBS, corners, ROOT / REPORT)
    print(f"crossings: wrote {REPORT}, {len(misses)} misses, {len(absent)} jobs not run")
    return 1 if misses or absent else 0


if __name__ == "__main__":
    sys.exit(main())

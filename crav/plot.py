"""Datasheet plots from the files that benches leave: `python3 -m crav.plot KIND SOURCE [OUTPUT]`."""

import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
PN_PARTS = [
    ("pn_tank_dbc", "tank loss"),
    ("pn_devices_dbc", "core devices"),
    ("pn_vtune_dbc", "VTUNE source"),
    ("pn_tail_dbc", "tail"),
]


class PlotError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_figures(path):
    """Every 'name = number' line of a run log; the last value of a name wins."""
    figures = {}
    for line in read_text(path).split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def read_table(path, columns, skip=0):
    rows = []
    for line in read_text(path).split("\n")[skip:]:
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}: not a number in '{line.strip()}'") from None
        if len(values) != columns:
            raise PlotError(f"{path}: expected {columns} columns in '{line.strip()}'")
        rows.append(values)
    return np.array(rows).reshape(-1, columns)


def read_tune(path):
    """VTUNE, frequency, drain swing and LO swing from one tune.data file."""
    table = read_table(path, 4, skip=1)
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two VTUNE points")
    return table


def tuning_gain(table):
    """Tuning gain in GHz/V at the midpoints of the VTUNE steps."""
    vtune, frequency = table[:, 0], table[:, 1]
    steps = np.diff(vtune)
    if np.any(steps <= 0):
        raise PlotError("VTUNE points are not increasing")
    return (vtune[1:] + vtune[:-1]) / 2, np.diff(frequency) / steps


def read_wrdata(path, vectors):
    """ngspice wrdata columns (x, y per vector) as time and one array per vector."""
    table = read_table(path, 2 * vectors)
    if len(table) < 2:
        raise PlotError(f"{path}: fewer than two samples")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(vectors)]


def corner_of(path, root):
    """The corner folder name of a run folder under root (tt, ss_cold_vtune_0.6, ...)."""
    name = Path(path).relative_to(root).parts[0]
    for corner in CORNER_ORDER:
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise PlotError(f"{path}: no corner in '{name}'")


def runs(root, bench, filename):
    folder = Path(root) / bench
    files = sorted(folder.glob(f"*/{filename}"))
    if not files:
        raise PlotError(f"no {filename} under {folder}")
    return [(corner_of(path, folder), path) for path in files]


def by_corner(items):
    return sorted(items, key=lambda item: CORNER_ORDER.index(item[0]))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    """Writes the figure to output and closes it."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot().close(figure)
    return output


def plot_tune(root, output):
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 7.5))
    for corner, path in by_corner(runs(root, "tune", "tune.data")):
        table = read_tune(path)
        top.plot(table[:, 0], table[:, 1], marker="o", label=corner)
        middle.plot(*tuning_gain(table), marker="o", label=corner)
        bottom.plot(table[:, 0], table[:, 3], marker="o", label=corner)
    top.axhspan(22.5, 23.5, color="0.85", label="band to cover, 22.5 to 23.5 GHz")
    bottom.axhline(0.6, color="k", linestyle="--", linewidth=1, label="lo_swing limit, 0.6 Vppd")
    top.set_ylabel("frequency (GHz)")
    middle.set_ylabel("tuning gain (GHz/V)")
    bottom.set_ylabel("LO swing (Vppd)")
    bottom.set_xlabel("VTUNE (V)")
    for axes in (top, middle, bottom):
        axes.grid(True)
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title("tuning, extracted core", fontsize=10)
    return save(figure, output)


def pn_parts(root):
    """The phase-noise parts of each corner's pn run, in dBc/Hz."""
    parts = {}
    for corner, path in runs(root, "pn", "command.log"):
        figures = read_figures(path)
        missing = [name for name, _ in PN_PARTS + [("pn_1mhz_dbc", "")] if name not in figures]
        if missing:
            raise PlotError(f"{path}: no {', '.join(missing)}")
        parts[corner] = figures
    return parts


def plot_pn(root, output):
    parts = pn_parts(root)
    corners = [corner for corner in CORNER_ORDER if corner in parts]
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.8))
    width = 0.8 / len(PN_PARTS)
    floor = -135
    for index, (name, label) in enumerate(PN_PARTS + [("pn_1mhz_dbc", "total")]):
        heights = [max(parts[corner][name], floor) - floor for corner in corners]
        positions = np.arange(len(corners)) + (index - 2) * width * 0.8
        axes.bar(positions, heights, width * 0.8, bottom=floor, label=label)
    axes.axhline(-100, color="k", linestyle="--", linewidth=1, label="limit, -100 dBc/Hz")
    axes.set_xticks(np.arange(len(corners)), corners)
    axes.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axes.set_title("phase-noise parts, carrier 23 GHz", fontsize=10)
    axes.set_ylim(floor, -88)
    axes.legend(fontsize=8, ncol=3)
    axes.grid(True, axis="y")
    return save(figure, output)


def band_points(folder):
    """Carrier and phase noise of every pn run under folder, by corner."""
    points = {}
    for corner, path in runs(folder, ".", "command.log"):
        figures = read_figures(path)
        if "f_ghz" not in figures or "pn_1mhz_dbc" not in figures:
            raise PlotError(f"{path}: no f_ghz or pn_1mhz_dbc")
        points.setdefault(corner, []).append((figures["f_ghz"], figures["pn_1mhz_dbc"]))
    return {corner: sorted(values) for corner, values in points.items()}


def plot_band(folders, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for folder in folders:
        for corner, values in band_points(folder).items():
            values = np.array(values)
            axes.plot(values[:, 0], values[:, 1], marker="o", label=corner)
    axes.axhline(-100, color="k", linestyle="--", linewidth=1, label="limit, -100 dBc/Hz")
    axes.axvspan(22.5, 23.5, color="0.9", label="22.5 to 23.5 GHz")
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axes.set_title("phase noise across the band", fontsize=10)
    axes.grid(True)
    axes.legend()
    return save(figure, output)


def plot_startup(root, output, corner="ss_cold"):
    chosen = [path for name, path in runs(root, "startup", "startup.data") if name == corner]
    if not chosen:
        raise PlotError(f"no startup.data at {corner} under {Path(root) / 'startup'}")
    time, (tank, bias) = read_wrdata(chosen[0], 2)
    figures = read_figures(chosen[0].parent / "run.log")
    if "t90_ns" not in figures:
        raise PlotError(f"{chosen[0].parent / 'run.log'}: no t90_ns")
    t90 = figures["t90_ns"]
    shown = time <= 15e-9
    time, tank, bias = time[shown], tank[shown], bias[shown]
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time * 1e9, tank, linewidth=0.3)
    top.set_ylabel("drains (V differential)")
    bottom.plot(time * 1e9, bias)
    bottom.set_ylabel("IREF node (V)")
    bottom.set_xlabel("time from the supply ramp (ns)")
    top.set_title(f"start-up at {corner}, t90 = {t90:.2f} ns against 15 ns", fontsize=10)
    for axes in (top, bottom):
        axes.axvline(t90, color="k", linestyle="--", linewidth=1)
        axes.grid(True)
        axes.set_xlim(0, 15)
    top.annotate("t90", (t90, 0.9), xycoords=("data", "axes fraction"), xytext=(4, 0),
                 textcoords="offset points", fontsize=8)
    return save(figure, output)


def read_codes(path):
    """Rows of a code record: (wsel, f_ghz, code, expected) for each run that
    finished, and the count of runs that failed."""
    import csv
    lines = [line for line in read_text(path).split("\n") if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = {"wsel", "f_ghz", "code", "expected", "error"}
    if not needed <= set(reader.fieldnames or []):
        raise PlotError(f"{path}: no column {', '.join(sorted(needed - set(reader.fieldnames or [])))}")
    finished, failed = [], 0
    for row in reader:
        if row["error"]:
            failed += 1
            continue
        try:
            finished.append((int(row["wsel"]), float(row["f_ghz"]), float(row["code"]), float(row["expected"])))
        except ValueError:
            raise PlotError(f"{path}: not a number in {row}") from None
    if not finished:
        raise PlotError(f"{path}: no run finished")
    return finished, failed


def plot_codes(path, output):
    finished, failed = read_codes(path)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 6.5))
    colours = plt.get_cmap("tab10").colors
    for index, wsel in enumerate(sorted({row[0] for row in finished})):
        rows = sorted(row for row in finished if row[0] == wsel)
        f = [row[1] for row in rows]
        style = dict(color=colours[index % 10], marker=MARKERS[index % len(MARKERS)], markersize=4)
        top.semilogy(f, [row[2] for row in rows], label=f"WSEL {wsel}", **style)
        bottom.plot(f, [row[2] - row[3] for row in rows], **style)
    top.set_ylabel("code")
    bottom.set_ylabel("code - f T / 64 (counts)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.axhspan(-1, 1, color="0.9", label="count limit, within 1 count")
    bottom.legend(fontsize=7, loc="lower right")
    top.legend(fontsize=6, ncol=4)
    top.set_title(f"model in d_cosim, {len(finished)} runs, {failed} failed", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True)
    return save(figure, output)


MARKERS = ["o", "s", "^", "v", "D", "<", ">", "P", "X", "*", "h", "p", "d", "8", "H", "+"]

KINDS = {"tune": plot_tune, "pn": plot_pn, "startup": plot_startup, "codes": plot_codes}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m crav.plot tune|pn|startup RUN_FOLDER [OUTPUT]\n"
             "       python3 -m crav.plot codes RECORD.csv [OUTPUT]\n"
             "       python3 -m crav.plot band OUTPUT FOLDER...")
    try:
        if len(argv) >= 3 and argv[0] == "band":
            output = plot_band(argv[2:], argv[1])
        elif len(argv) in (2, 3) and argv[0] in KINDS:
            kind, source = argv[0], argv[1]
            target = argv[2] if len(argv) == 3 else Path(source) / f"{kind}.png"
            output = KINDS[kind](source, target)
        else:
            print(usage, file=sys.stderr)
            return 2
    except PlotError as error:
        print(f"crav.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

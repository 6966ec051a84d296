"""Plots of bench data: `python3 -m crav.plot tune FOLDER` draws the tuning curve."""

import sys
from pathlib import Path

import numpy as np


class PlotError(Exception):
    pass


def read_tune(path):
    """VTUNE, frequency, drain swing and LO swing from one tune.data file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}: not a number in '{line.strip()}'") from None
        if len(values) != 4:
            raise PlotError(f"{path}: expected 4 columns in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two VTUNE points")
    return np.array(rows)


def plot_tune(folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    files = sorted(folder.rglob("tune.data"))
    if not files:
        raise PlotError(f"no tune.data under {folder}")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 6))
    for path in files:
        table = read_tune(path)
        label = path.parent.name
        top.plot(table[:, 0], table[:, 1], marker="o", label=label)
        bottom.plot(table[:, 0], table[:, 3], marker="o", label=label)
    top.axhspan(22.5, 23.5, color="0.85")
    top.set_ylabel("frequency (GHz)")
    bottom.set_ylabel("LO swing (Vppd)")
    bottom.set_xlabel("VTUNE (V)")
    top.legend()
    top.grid(True)
    bottom.grid(True)
    output = folder / "tune.png"
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    plt.close(figure)
    return output


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "tune":
        print("usage: python3 -m crav.plot tune FOLDER", file=sys.stderr)
        return 2
    try:
        output = plot_tune(argv[1])
    except PlotError as error:
        print(f"crav.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's table of rows from a sign-off run's values.csv: `python3 -m crav.datasheet [--readme] RUN OUTPUT VALUES.csv...`."""

import csv
import math
import sys
import tomllib
from pathlib import Path

from crav import crossings

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/crav.limits.toml", "signoff/crav.toml", "signoff/crav_core.toml",
           "signoff/crav_buffer.toml"]
VIEWS = {"layout": "drawn layout", "schematic": "schematic", "model": "model"}

# signoff marks a run "schematic" when any block in it is one, so a bench
# that holds the drawn blocks is named by the bench rather than by that
# column. The pn bench is given the core's extraction only.
BENCH_VIEWS = {
    "vco": "extracted core and buffer", "tune": "extracted core and buffer",
    "modes": "extracted core and buffer", "startup": "extracted core and buffer",
    "ramp": "extracted core and buffer",
    "top": "extracted core and buffer", "power": "extracted core and buffer",
    "upper": "extracted core and buffer", "detector": "extracted core and buffer",
    "detector_char": "extracted buffer",
    "pn": "extracted core", "core_bias": "extracted core", "buffer_bias": "extracted buffer",
    "divider": "schematic", "logic": "RTL", "flow": "routed netlist",
    "model": "model and extracted core",
}
CORNERS = ["tt", "ss_cold", "ff_hot"]


class DatasheetError(Exception):
    pass


def read_rows(paths):
    """Every [[spec]] row of the configurations, by name, with its limits and figure."""
    rows = {}
    for path in paths:
        try:
            config = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        for row in config.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(paths):
    """(row, where, value, unit, netlist) from values.csv files, in file order."""
    values = []
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
                if missing:
                    raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
                for line in reader:
                    try:
                        value = float(line["value"])
                    except ValueError:
                        raise DatasheetError(f"{path}: '{line['value']}' of {line['row']} is not a number") from None
                    values.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not values:
        raise DatasheetError("no values")
    return values


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + "_"):
            return corner
    return None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts) or "none"


def number(value):
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{value:.4g}"


def typical_text(entries, typical):
    """The tt values, or the mean of a row's mismatch samples."""
    samples = [value for where, value, _, _ in entries if " sample " in f" {where} "]
    if samples:
        return f"mean {number(sum(samples) / len(samples))} ({len(samples)} samples)"
    return " / ".join(number(value) for value in typical) or "-"


def by_row(rows, values):
    """(name, row, entries, bench, views) for each row in values, entries as (where, value, unit, netlist)."""
    grouped = {}
    for name, where, value, unit, netlist in values:
        grouped.setdefault(name, []).append((where, value, unit, netlist))
    for name, entries in grouped.items():
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"row {name} is in no configuration")
        bench = row["figure"].split(".")[0]
        views = sorted({BENCH_VIEWS.get(bench) or VIEWS.get(netlist, netlist) for _, _, _, netlist in entries})
        yield name, row, entries, bench, views


def summary(rows, values):
    """One line per row: limit, minimum, typical (tt) and maximum, unit, view, bench."""
    lines = []
    for name, row, entries, bench, views in by_row(rows, values):
        numbers = [value for _, value, _, _ in entries]
        typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
        if len(entries) == 1 and corner_of(entries[0][0]) is None:
            typical = numbers
        lines.append([
            name + (" (stretch)" if row.get("stretch") else ""),
            limit_text(row),
            number(min(numbers)),
            typical_text(entries, typical),
            number(max(numbers)),
            entries[0][2] or row.get("unit", ""),
            ", ".join(views),
            bench,
        ])
    return lines


def worst(row, numbers):
    """The value nearest failing: the largest under a max, the smallest over a min, else the smaller margin."""
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    if "min" in row:
        return min(numbers, key=lambda value: min(value - row["min"], row["max"] - value))
    raise DatasheetError(f"row {row['name']} has no limit")


def corner_text(entries):
    samples = [value for where, value in entries if " sample " in f" {where} "]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
    return ", ".join(number(value) for _, value in entries)


def by_corner(rows, values):
    """One line per row: name, limit, worst, then the values at tt, ss_cold and ff_hot, view and bench."""
    lines = []
    for name, row, entries, bench, views in by_row(rows, values):
        unit = entries[0][2] or row.get("unit", "")
        cells = [corner_text([(where, value) for where, value, _, _ in entries if corner_of(where) == corner])
                 for corner in CORNERS]
        lines.append([
            name + (" (stretch)" if row.get("stretch") else ""),
            f"{limit_text(row)} {unit}".strip(),
            number(worst(row, [value for _, value, _, _ in entries])),
            *cells,
            ", ".join(views),
            bench,
        ])
    return lines


README_BEGIN = "<!-- rows: written by python3 -m crav.datasheet --readme, do not edit -->"
README_END = "<!-- rows end -->"


def render_markdown(run, lines):
    header = ["Row", "Limit", "Worst", *CORNERS, "View", "Bench"]
    table = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    table += ["| " + " | ".join(line) + " |" for line in lines]
    return f"{README_BEGIN}\nFrom the values.csv files of {run}.\n\n" + "\n".join(table) + f"\n{README_END}"


def replace_between(text, block):
    start, end = text.find(README_BEGIN), text.find(README_END)
    if start < 0 or end < start:
        raise DatasheetError("the README has no rows markers")
    return text[:start] + block + text[end + len(README_END):]


def render(run, lines):
    header = ["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "View", "Bench"]
    return (f".. Generated by python3 -m crav.datasheet from the values.csv files of {run}.\n"
            ".. Rerun it after a sign-off run rather than editing this file.\n\n"
            + "\n".join(crossings.table(header, lines)) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    readme = bool(argv) and argv[0] == "--readme"
    if readme:
        argv = argv[1:]
    if len(argv) < 3:
        print("usage: python3 -m crav.datasheet [--readme] RUN OUTPUT VALUES.csv...", file=sys.stderr)
        return 2
    run, output, sources = argv[0], Path(argv[1]), argv[2:]
    try:
        rows, values = read_rows([ROOT / path for path in CONFIGS]), read_values(sources)
        if readme:
            if not output.exists():
                raise DatasheetError(f"no file {output}")
            text = replace_between(output.read_text(), render_markdown(run, by_corner(rows, values)))
        else:
            text = render(run, summary(rows, values))
    except DatasheetError as error:
        print(f"crav.datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

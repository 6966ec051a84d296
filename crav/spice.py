"""ngspice runs in a folder of their own, with the kit's compiled device models."""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SimulationError(RuntimeError):
    pass


def kit_osdi():
    folder = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models of {KIT} under {folder}")
    return models


def run(deck, folder, name, models=(), fatal=()):
    """Writes deck to folder/name.sp, runs ngspice in batch and returns its output.

    models lists compiled Verilog-A models to load beside the kit's. A line
    of output that contains one of the texts in fatal stops the run at once
    and is reported as its error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Runs that share a folder may start together, so the file is replaced
    # whole and a starting ngspice never reads it half written.
    init = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    init.write_text("".join(f"osdi '{path}'\n" for path in [*kit_osdi(), *models]))
    os.replace(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    lines = []
    with subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        for line in process.stdout:
            lines.append(line)
            if any(text in line for text in fatal):
                process.kill()
                break
    output = "".join(lines)
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "simulation interrupted" in line.lower()
              or any(text in line for text in fatal)]
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {process.returncode}"
        raise SimulationError(f"{name}: {detail} (see {folder / (name + '.log')})")
    print(f"progress: {name} done", flush=True)
    return output


def values(output, names):
    """The numbers printed as 'name = number' for each requested name; a missing one is an error."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_table(path, columns):
    """Reads a wrdata file of (x, y) pairs into columns of floats; a short or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number row") from None
        if len(numbers) != 2 * columns:
            raise SimulationError(f"{path}:{number}: expected {2 * columns} fields, got {len(numbers)}")
        rows.append(numbers)
    if len(rows) < 4:
        raise SimulationError(f"{path}: too few rows ({len(rows)})")
    table = list(zip(*rows))
    return [list(table[0])] + [list(table[2 * k + 1]) for k in range(columns)]

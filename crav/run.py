"""Front end of the make targets: checks the arguments, then runs one bench with signoff sim."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crav.toml"
KIT = "ihp-sg13g2"

# process letter -> signoff corner that carries its res, cap and hbt models
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
VTUNE_RANGE = (0.1, 1.1)
VDD_RANGE = (1.08, 1.32)
TEMP_RANGE = (-40.0, 105.0)


class UsageError(Exception):
    pass


def kit_path():
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    if not pdk_root or not path.is_dir():
        raise UsageError(f"kit {KIT} not found under PDK_ROOT={pdk_root or '(unset)'}")
    return path


def corner_name(corner):
    name = corner.strip().lower()
    if name in CORNERS.values():
        return name
    if name not in CORNERS:
        raise UsageError(f"unknown corner '{corner}' (use tt, ss or ff)")
    return CORNERS[name]


def in_range(label, text, bounds):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise UsageError(f"{label}='{text}' is not a number") from None
    low, high = bounds
    if not low <= value <= high:
        raise UsageError(f"{label}={value:g} is outside {low:g} to {high:g}")
    return value


def sim_command(bench, corner, vdd=None, temp=None, vtune=None, out=None):
    """The signoff sim call for one bench at one corner."""
    kit_path()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner_name(corner)]
    if vdd not in (None, ""):
        command += ["--at", f"vdd={in_range('VDD', vdd, VDD_RANGE):g}"]
    if temp not in (None, ""):
        command += ["--at", f"temp={in_range('T', temp, TEMP_RANGE):g}"]
    if vtune not in (None, ""):
        points = [in_range("VTUNE", text, VTUNE_RANGE) for text in str(vtune).split(",")]
        command += ["--at", "vtune=" + ",".join(f"{point:g}" for point in points)]
    command += ["--out", str(out or f"build/make/{bench}"), "-j", "2"]
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crav.run")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    parser.add_argument("--vtune")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        command = sim_command(args.bench, args.corner, args.vdd, args.temp, args.vtune, args.out)
    except UsageError as error:
        print(f"crav: {error}", file=sys.stderr)
        return 2
    print(" ".join(command), flush=True)
    return subprocess.call(command, cwd=ROOT)


if __name__ == "__main__":
    sys.exit(main())

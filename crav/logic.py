"""Test logic in Icarus: the self-checking bench and the reset test, printed as the logic figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "crav_counter.sv"
RTL_VARIABLE = "CRAV_LOGIC_RTL"

# bench, the count that shows it ran, and the figure it gives
BENCHES = (
    (ROOT / "benches" / "logic" / "crav_counter_tb.sv", "cases", "failures"),
    (ROOT / "benches" / "logic" / "crav_counter_reset_tb.sv", "samples", "unknown_outputs"),
)


class LogicError(Exception):
    pass


def read_count(text, name):
    """The one whole number printed as 'name = N' in a bench's output."""
    found = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def parse(text, ran, figure):
    """The bench's figure, once the bench shows that it ran."""
    if read_count(text, ran) == 0:
        raise LogicError(f"the bench ran no {ran}")
    return read_count(text, figure)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run_bench(rtl, bench, workdir):
    image = workdir / (bench.stem + ".vvp")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(rtl), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{bench.name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / (bench.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{bench.name} stopped with status {result.returncode}:\n{log[-2000:]}")
    return log


def figures(rtl, workdir):
    if not Path(rtl).is_file():
        raise LogicError(f"no RTL at {rtl}")
    values = {}
    for bench, ran, figure in BENCHES:
        log = run_bench(rtl, bench, workdir)
        try:
            values[figure] = parse(log, ran, figure)
        except LogicError as error:
            raise LogicError(f"{bench.name}: {error}") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.environ.get(RTL_VARIABLE) or str(RTL),
                        help=f"counter RTL (default ${RTL_VARIABLE}, else rtl/crav_counter.sv)")
    parser.add_argument("--out", help="folder for images and logs (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    out = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if out:
            Path(out).mkdir(parents=True, exist_ok=True)
            values = figures(Path(args.rtl), Path(out))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                values = figures(Path(args.rtl), Path(scratch))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

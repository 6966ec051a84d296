"""crav_counter against its self-checking testbench in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "crav_counter.sv"
BENCH = ROOT / "tests" / "cases" / "counter_tb.sv"
CASES = 10


def run_bench(rtl, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = workdir / "counter_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True,
                            capture_output=True, text=True, timeout=120)
    failures = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    cases = re.search(r"^cases = (\d+)$", result.stdout, re.M)
    assert failures and cases, result.stdout + result.stderr
    return int(cases.group(1)), int(failures.group(1)), result.stdout


def test_counter_bench_passes(tmp_path):
    cases, failures, log = run_bench(RTL, tmp_path)
    assert cases == CASES, log
    assert failures == 0, log


# Deliberate test bugs: each slip below is planted in a copy of the RTL, and
# the testbench must catch it.
@pytest.mark.parametrize("before, after", [
    ("13'd8 <<", "13'd16 <<"),                    # window twice as long
    ("(state == READY)", "(state == CLOSING)"),   # DONE before the count settles
    ("COUNT <= 16'd1;", "COUNT <= 16'd0;"),       # first edge lost
    ("if (remaining == '0)", "if (remaining == 12'd1)"),  # window a cycle short
])
def test_counter_bench_catches(tmp_path, before, after):
    source = RTL.read_text()
    assert before in source
    broken = tmp_path / "crav_counter.sv"
    broken.write_text(source.replace(before, after))
    _, failures, log = run_bench(broken, tmp_path)
    assert failures > 0, log


def test_counter_cosim(tmp_path):
    """The bridges in benches/counter.inc must match the RTL's port order, SCLK and SDO included."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "counter.vvp"), str(RTL)],
                   check=True, capture_output=True, text=True)
    # ngspice lowers the case of sim_args, so the image is named relative to the run folder
    include = (ROOT / "benches" / "counter.inc").read_text()
    include = include.replace("$ROOT/build/rtl/crav_counter.vvp", "./counter.vvp")
    (tmp_path / "counter.inc").write_text(include)
    deck = (ROOT / "tests" / "cases" / "counter_cosim.sp").read_text()
    (tmp_path / "counter_cosim.sp").write_text(deck.replace("$ROOT/benches/counter.inc", "counter.inc"))
    result = subprocess.run(["ngspice", "-b", "counter_cosim.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    code = re.search(r"^code = (\S+)", result.stdout, re.M)
    serial = re.search(r"^serial = (\S+)", result.stdout, re.M)
    done = re.search(r"^done_ns = (\S+)", result.stdout, re.M)
    assert code and serial and done, result.stdout[-2000:] + result.stderr[-2000:]

    # WSEL = 3 gives 64 cycles of 4 ns, counted with a 2.782 ns divided clock
    exact = 64 * 4.0 / 2.782
    assert abs(float(code.group(1)) - exact) <= 1
    assert float(done.group(1)) > 21 + 64 * 4

    # the code read on SDO over 16 rising SCLK edges, MSB first
    assert float(serial.group(1)) == float(code.group(1))

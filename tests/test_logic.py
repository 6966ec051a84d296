"""The logic benches and their runner, on the RTL and on slips planted in a copy of it."""

import shutil
import subprocess

import pytest

from crav import logic

MAIN_LOG = """case wsel=0 period_ps=3047.6 code=10 serial=10 exact=10.50
FAIL at 1762.000 ns: SDO changed while SCLK was high
cases = 75
failures = 3
crav_counter_tb.sv:298: $finish called at 712698268721 (1fs)
"""

RESET_LOG = """UNKNOWN at 12.100 ns: SDO = x (idle, TEST_EN high)
samples = 1296
unknown_outputs = 7
"""


def test_parse_known_output():
    assert logic.parse(MAIN_LOG, "cases", "failures") == 3
    assert logic.parse(RESET_LOG, "samples", "unknown_outputs") == 7


@pytest.mark.parametrize("log", [
    MAIN_LOG.replace("failures = 3", "failures = x"),
    MAIN_LOG.replace("failures = 3", "failures = -3"),
    MAIN_LOG.replace("failures = 3", "failures = 3.5"),
    MAIN_LOG.replace("failures = 3", "failures ="),
    MAIN_LOG.replace("failures = 3\n", ""),
    MAIN_LOG.replace("failures = 3", "failures = 0\nfailures = 3"),
    MAIN_LOG.replace("cases = 75", "cases = 0"),
    MAIN_LOG.replace("cases = 75\n", ""),
    "",
])
def test_parse_garbled_output(log):
    with pytest.raises(logic.LogicError):
        logic.parse(log, "cases", "failures")


def test_missing_tool_prints_no_figure(monkeypatch, capsys, tmp_path):
    real_which = shutil.which
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "vvp" else real_which(name))
    assert logic.main(["--out", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "vvp is not installed" in captured.err


def test_broken_rtl_prints_no_figure(capsys, tmp_path):
    broken = tmp_path / "crav_counter.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    assert logic.main(["--rtl", str(broken), "--out", str(tmp_path / "out")]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_rtl_prints_no_figure(capsys, tmp_path):
    assert logic.main(["--rtl", str(tmp_path / "none.sv"), "--out", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_rtl_passes(tmp_path):
    assert logic.figures(logic.RTL, tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_rtl_from_environment(monkeypatch, capsys, tmp_path):
    broken = tmp_path / "crav_counter.sv"
    broken.write_text(logic.RTL.read_text().replace("assign SDO  = shift[15];", "assign SDO  = shift[14];"))
    monkeypatch.setenv(logic.RTL_VARIABLE, str(broken))
    assert logic.main(["--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[0].startswith("failures = ") and printed[0] != "failures = 0"
    assert printed[1] == "unknown_outputs = 0"


def figures_with(tmp_path, before, after):
    source = logic.RTL.read_text()
    assert source.count(before) == 1
    broken = tmp_path / "crav_counter.sv"
    broken.write_text(source.replace(before, after))
    return logic.figures(broken, tmp_path)


# Deliberate test bugs: each slip below is planted in a copy of the RTL, and
# the logic bench must count it.
@pytest.mark.parametrize("before, after", [
    ("if (!test_sync[1]) begin", "if (1'b0) begin"),                       # TEST_EN ignored
    ("end else if (start_edge) begin",
     "end else if (start_edge && (state == IDLE || state == READY)) begin"),  # START ignored mid-window
    ("assign settled = (quiet == QuietCycles) && !echo_sync[1];",
     "assign settled = !echo_sync[1];"),                                    # echo trusted at once
    ("end else if (echo_seen && !sclk_sync[1]) begin",
     "end else if (echo_seen) begin"),                                      # load with SCLK high
    ("assign SDO  = shift[15];", "assign SDO  = shift[14];"),               # MSB skipped
    ("                shift  <= '0;\n                state  <= IDLE;",
     "                state  <= IDLE;"),                                    # SDO kept with TEST_EN low
    ("if (sclk_fall) shift <= {shift[14:0], 1'b0};",
     "if (sclk_fall) shift <= {1'b0, shift[15:1]};"),                       # LSB first
])
def test_logic_bench_catches(tmp_path, before, after):
    assert figures_with(tmp_path, before, after)["failures"] > 0


@pytest.mark.parametrize("before, after", [
    ("            shift      <= '0;\n            state      <= IDLE;",
     "            state      <= IDLE;"),                                    # shift register not reset
    ("            COUNT       <= '0;\n", ""),                               # counter not reset
])
def test_reset_test_catches(tmp_path, before, after):
    assert figures_with(tmp_path, before, after)["unknown_outputs"] > 0


def test_planted_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl")
    patch = logic.ROOT / "tests" / "faults" / "sdo_rising_edge.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    values = logic.figures(copy / "rtl" / "crav_counter.sv", tmp_path)
    assert values["failures"] > 0
    assert values["unknown_outputs"] == 0

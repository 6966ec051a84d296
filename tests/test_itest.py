"""The ITEST source's measures in benches/itest.sp, run on known signals."""

from pathlib import Path

import pytest
from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parent.parent
PERIOD_64 = 64 / 26e9


def run(tmp_path, sources):
    text = (ROOT / "benches" / "itest.sp").read_text()
    start = text.index("* read from 16 ns")
    control = text[start:text.index(".endc", start)]
    deck = (f"itest measure\n{sources}\n.control\nset num_threads=1\n"
            f"tran 10p 24n\n{control}.endc\n.end\n")
    return run_deck(tmp_path, deck)[0]


def sources(itest_v=2.0, load_ohm=20e3, period=PERIOD_64, vcc=2.25):
    lines = ["Vfin fin 0 26g", f"Vvcc vcc 0 {vcc}", "Vdvdd dvdd 0 1.2",
             f"Vsource source 0 {itest_v}", "Vitest source itest 0", f"Rload itest 0 {load_ohm}",
             "Rfin fin 0 1meg", "Rclk div_clk 0 1meg"]
    if period:
        lines.append(f"Vclk div_clk 0 pulse(0 1.2 0.3n 20p 20p {period / 2} {period})")
    return "\n".join(lines)


def test_reads_headroom_and_current(tmp_path):
    figures = run(tmp_path, sources())
    assert figures["headroom_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["itest_ua"] == pytest.approx(100, rel=1e-4)
    assert figures["itest_v"] == pytest.approx(2.0, abs=1e-6)


def test_follows_the_source(tmp_path):
    # half the current, and a pin above VCC reads negative headroom
    figures = run(tmp_path, sources(itest_v=2.4, load_ohm=48e3, vcc=2.25))
    assert figures["itest_ua"] == pytest.approx(50, rel=1e-4)
    assert figures["headroom_v"] == pytest.approx(-0.15, abs=1e-6)


@pytest.mark.parametrize("period", [
    0,                  # no divided clock
    PERIOD_64 / 2,      # dividing by 32
    PERIOD_64 * 5,      # fewer than three edges in the window
])
def test_refuses_without_division_by_64(tmp_path, period):
    figures = run(tmp_path, sources(period=period))
    assert "headroom_v" not in figures and "itest_ua" not in figures

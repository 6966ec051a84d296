"""The detector's measures in benches/top.sp and benches/detector.sp, run on known signals."""

from pathlib import Path

import pytest
from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parent.parent


def block(deck, first):
    """Lines of a deck's control section from the comment `first` to .endc."""
    text = (ROOT / "benches" / deck).read_text()
    start = text.index(first)
    return text[start:text.index(".endc", start)]


def run(tmp_path, sources, control):
    deck = (f"detector measure\n{sources}\n"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")
    return run_deck(tmp_path, deck)[0]


# top bench: a window from 20 to 30 ns
def top_sources(inside, outside, out_v, ref_v):
    lo = f"(time < 20n ? {outside} : {inside}) * sin(2 * pi * 1g * time)"
    lines = [f"Blo_p lo_p 0 v = 1.2 + {lo}", f"Blo_n lo_n 0 v = 1.2 - {lo}",
             f"Vout amp_out 0 {out_v}", f"Vref amp_ref 0 {ref_v}"]
    return "\n".join(lines + [f"R{node} {node} 0 1meg" for node in ("lo_p", "lo_n", "amp_out", "amp_ref")])


def run_top(tmp_path, sources):
    control = ("tran 10p 30n\nlet t_open = 20n\nlet t_close = 30n\nlet lo = v(lo_p) - v(lo_n)\n"
               + block("top.sp", "* detector against the LO"))
    return run(tmp_path, sources, control)


def test_top_reads_the_window(tmp_path):
    # 0.2 V a side inside the window is 0.8 Vppd; the 0.5 V outside must not count
    figures = run_top(tmp_path, top_sources(0.2, 0.5, 0.7, 0.5))
    assert figures["lo_vppd_top"] == pytest.approx(0.8, rel=0.01)
    assert figures["amp_v"] == pytest.approx(0.2, rel=0.001)


def test_top_keeps_the_sign(tmp_path):
    figures = run_top(tmp_path, top_sources(0.2, 0.2, 0.5, 0.7))
    assert figures["amp_v"] == pytest.approx(-0.2, rel=0.001)


def test_top_without_the_replica_prints_nothing(tmp_path):
    sources = top_sources(0.2, 0.2, 0.7, 0.5).replace("Vref amp_ref 0 0.5", "")
    sources = sources.replace("Ramp_ref amp_ref 0 1meg", "")
    figures = run_top(tmp_path, sources)
    assert "amp_v" not in figures


# dead-LO bench: read over 16 to 20 ns
def dead_sources(lo_peak, out_v, ref_v):
    lines = [f"Vlo_p lo_p 0 sin(1.2 {lo_peak} 1g)", f"Vlo_n lo_n 0 sin(1.2 {-lo_peak} 1g)",
             f"Vout amp_out 0 {out_v}", f"Vref amp_ref 0 {ref_v}", "Vsupply VDD 0 1.2"]
    return "\n".join(lines + [f"R{node} {node} 0 1meg" for node in ("lo_p", "lo_n", "amp_out", "amp_ref")])


def run_dead(tmp_path, sources):
    return run(tmp_path, sources, "tran 10p 20n\n" + block("detector.sp", "* read 15 ns after"))


def test_dead_reads_the_difference(tmp_path):
    figures = run_dead(tmp_path, dead_sources(0, 0.52, 0.5))
    assert figures["dead_amp_v"] == pytest.approx(0.02, rel=0.001)
    assert figures["amp_ref_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("lo_peak, ref_v", [
    (0, 0.0),     # replica unbiased
    (0, 1.1),     # replica up at its supply
    (0.2, 0.5),   # LO not dead
])
def test_dead_refuses(tmp_path, lo_peak, ref_v):
    figures = run_dead(tmp_path, dead_sources(lo_peak, ref_v + 0.02, ref_v))
    assert "dead_amp_v" not in figures

"""The gate-oxide measure of benches/vco.sp, run on known waveforms."""

from pathlib import Path

import pytest
from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parent.parent


def oxide_block():
    text = (ROOT / "benches" / "vco.sp").read_text()
    start = text.index("* gate oxide of the pair")
    end = text.index("echo peak_oxide_v", start)
    return text[start:text.index("\n", end) + 1]


def run(tmp_path, levels):
    """levels maps each probed node to (dc, amplitude) of a 10 GHz sine."""
    lines = [f"V{index} {node} 0 sin({dc} {amplitude} 10g)"
             for index, (node, (dc, amplitude)) in enumerate(levels.items())]
    lines += [f"R{index} {node} 0 1meg" for index, node in enumerate(levels)]
    deck = ("oxide measure\n" + "\n".join(lines)
            + "\n.control\nset num_threads=1\ntran 1p 0.2n\n" + oxide_block() + ".endc\n.end\n")
    return run_deck(tmp_path, deck)[0]


def oscillator(vtune=0.1, tail=0.3, s_p=(1.2, 0.4), s_n=(1.2, -0.4)):
    # drains swing 0.1 V a side with the secondary, so the gate-to-drain term is 0.5 V
    return {"xdut.s_p": s_p, "xdut.s_n": s_n, "xdut.d_p": (1.2, 0.1), "xdut.d_n": (1.2, -0.1),
            "xdut.xcore.tail": (tail, 0), "vtune": (vtune, 0)}


def test_gate_to_vtune_binds_at_low_vtune(tmp_path):
    # secondary peaks at 1.6 V over ground, 1.5 V over VTUNE, 1.3 V over the tail
    figures = run(tmp_path, oscillator())
    assert figures["peak_oxide_v"] == pytest.approx(1.5, abs=0.002)
    assert figures["gate_bulk_v"] == pytest.approx(1.6, abs=0.002)


def test_gate_to_vtune_follows_vtune(tmp_path):
    figures = run(tmp_path, oscillator(vtune=0.3))
    assert figures["peak_oxide_v"] == pytest.approx(1.3, abs=0.002)


def test_vtune_below_ground(tmp_path):
    figures = run(tmp_path, oscillator(vtune=-0.2))
    assert figures["gate_bulk_v"] == pytest.approx(1.6, abs=0.002)
    assert figures["peak_oxide_v"] == pytest.approx(1.8, abs=0.002)


def test_gate_to_source_of_the_pair(tmp_path):
    figures = run(tmp_path, oscillator(tail=-0.5))
    assert figures["peak_oxide_v"] == pytest.approx(2.1, abs=0.002)


@pytest.mark.parametrize("s_p, s_n", [((1.2, 0.5), (1.2, -0.3)), ((1.2, 0.3), (1.2, -0.5))])
def test_either_side_of_the_secondary(tmp_path, s_p, s_n):
    figures = run(tmp_path, oscillator(s_p=s_p, s_n=s_n))
    assert figures["gate_bulk_v"] == pytest.approx(1.7, abs=0.002)
    assert figures["peak_oxide_v"] == pytest.approx(1.6, abs=0.002)


def test_missing_secondary_prints_nothing(tmp_path):
    levels = oscillator()
    del levels["xdut.s_n"]
    figures = run(tmp_path, levels)
    assert "peak_oxide_v" not in figures and "gate_bulk_v" not in figures

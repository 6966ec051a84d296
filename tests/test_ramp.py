"""The ramp bench's Vce measure in benches/ramp.sp, run on a stand-in divider of known node voltages."""

import re
from pathlib import Path

import pytest
from ngspice_deck import run_deck

ROOT = Path(__file__).resolve().parent.parent
LATCHES = ["m1", "s1", "m2", "s2", "m3", "s3", "m4", "s4", "m5", "s5", "m6", "s6"]


def control():
    text = (ROOT / "benches" / "ramp.sp").read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]


def level(base, case0, case1):
    """A node at base until 1 ns, then at case0 or case1 by the bench's test_high."""
    return f"v = {base} + (time > 1n ? 1 : 0) * ({{test_high}} > 0.5 ? {case1 - base} : {case0 - base})"


def stand_in(planted, drop=()):
    """Divider nodes at quiet levels (every Vce 0.5 V), with planted nodes (name: (case0, case1))."""
    quiet = {"cka_p": 1.0, "cka_n": 1.0, "tail_in": 0.5, "div_p": 1.0, "div_n": 1.0}
    for k in range(1, 7):
        quiet |= {f"ck{k}_p": 0.5, f"ck{k}_n": 0.5, f"m{k}_p": 1.0, f"m{k}_n": 1.0}
    for k in range(1, 6):
        quiet |= {f"s{k}_p": 1.0, f"s{k}_n": 1.0}
    for latch in LATCHES:
        quiet |= {f"x{latch}.track": 0.5, f"x{latch}.hold": 0.5, f"x{latch}.tail": 0.0}

    def source(node):
        base = quiet[node]
        case0, case1 = planted.get(node, (base, base))
        return level(base, case0, case1)

    divider = [f"B{node} {node} 0 {source(node)}" for node in quiet
               if "." not in node and not node.startswith("div_") and node not in drop]
    latches = []
    for latch in LATCHES:
        divider.append(f"X{latch} latch_{latch}")
        latches.append(f".subckt latch_{latch}")
        latches += [f"B{node} {node} 0 {source(f'x{latch}.{node}')}" for node in ("track", "hold", "tail")]
        latches.append(".ends")
    return "\n".join([
        ".param test_high=0",
        ".csparam t_end=2n",
        "Vvcc vcc 0 1.0",
        "Xdut crav",
        ".subckt crav",
        "Xdivider crav_divider",
        f"Bdiv_p div_p 0 {source('div_p')}",
        f"Bdiv_n div_n 0 {source('div_n')}",
        ".ends",
        ".subckt crav_divider",
        *divider,
        ".ends",
        *latches,
    ])


def run(tmp_path, planted, drop=()):
    return run_deck(tmp_path, f"ramp measure\n{stand_in(planted, drop)}\n{control()}\n.end\n")


def test_quiet_divider_reads_half_a_volt(tmp_path):
    figures, _ = run(tmp_path, {})
    assert figures["divider_vce_max_v"] == pytest.approx(0.5, abs=1e-3)


def test_input_pair_worst_in_either_case(tmp_path):
    # the higher collector over the tail: 1.9 - 0.2 = 1.7 V in the case with TEST_EN low
    figures, _ = run(tmp_path, {"cka_n": (1.9, 1.2), "tail_in": (0.2, 0.5)})
    assert figures["vce_test_en_0"] == pytest.approx(1.7, abs=1e-3)
    assert figures["vce_test_en_1"] == pytest.approx(0.7, abs=1e-3)
    assert figures["divider_vce_max_v"] == pytest.approx(1.7, abs=1e-3)
    swapped, _ = run(tmp_path, {"cka_p": (1.2, 1.9), "tail_in": (0.5, 0.2)})
    assert swapped["vce_test_en_0"] == pytest.approx(0.7, abs=1e-3)
    assert swapped["vce_test_en_1"] == pytest.approx(1.7, abs=1e-3)
    assert swapped["divider_vce_max_v"] == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("track, hold", [(0.9, 0.3), (0.3, 0.9)])
def test_latch_takes_the_lower_emitter_node(tmp_path, track, hold):
    # a track or hold device from the higher output (1.6 V) to the lower node (0.3 V)
    figures, _ = run(tmp_path, {"s2_n": (1.6, 1.6), "xs2.track": (track, track), "xs2.hold": (hold, hold)})
    assert figures["divider_vce_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_last_slave_reads_the_divider_outputs(tmp_path):
    figures, _ = run(tmp_path, {"div_p": (1.0, 2.2), "xs6.hold": (0.5, 0.4)})
    assert figures["divider_vce_max_v"] == pytest.approx(1.8, abs=1e-3)


def test_follower_sign(tmp_path):
    # a follower's emitter above VCC is no stress; one 1.4 V under it is
    figures, _ = run(tmp_path, {"ck4_p": (2.0, 2.0)})
    assert figures["divider_vce_max_v"] == pytest.approx(0.5, abs=1e-3)
    figures, _ = run(tmp_path, {"ck4_n": (-0.4, 0.5)})
    assert figures["divider_vce_max_v"] == pytest.approx(1.4, abs=1e-3)


def test_missing_node_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error, so a missing node must raise one
    _, log = run(tmp_path, {}, drop=("ck5_n",))
    assert re.search(r"^Error", log, re.M)

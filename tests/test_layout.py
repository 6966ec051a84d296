"""Lead lengths that the layout scripts print for the coil models, and the buffer's pins."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "crav_core.tcl"
BUFFER = ROOT / "layout" / "crav_buffer.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
LEAD = re.compile(r"^lead (\w+): ([\d.]+) um \((\w+)_P ([\d.]+) um, (\w+)_N ([\d.]+) um\)$", re.M)


def run_script(tmp_path, source, **changes):
    text = source.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"^set {name} .*$", f"set {name} {value}", text, flags=re.M)
        assert count == 1, name
    script = tmp_path / source.name
    script.write_text(text)
    out = tmp_path / "layout"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=ROOT, env=dict(os.environ, CRAV_LAYOUT_DIR=str(out)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    leads = {}
    for match in LEAD.finditer(result.stdout):
        pair, longest, p_name, positive, n_name, negative = match.groups()
        assert p_name == n_name == pair
        leads[pair] = (float(positive), float(negative))
        assert float(longest) == max(leads[pair])
    return leads, out / source.with_suffix(".gds").name


def draw(tmp_path, **changes):
    leads, gds = run_script(tmp_path, SCRIPT, **changes)
    return leads, gds.is_file()


def gds_strings(path):
    """Every STRING record of a GDS file: the labels of the pins."""
    data = path.read_bytes()
    strings = []
    at = 0
    while at + 4 <= len(data):
        length = int.from_bytes(data[at:at + 2], "big")
        if length < 4:
            break
        if data[at + 2] == 0x19:
            strings.append(data[at + 4:at + length].rstrip(b"\0").decode())
        at += length
    return strings


def script_size(name, script=SCRIPT):
    return float(re.search(rf"^set {name} ([\d.]+)$", script.read_text(), re.M).group(1))


def test_leads_of_the_drawn_core(tmp_path):
    leads, written = draw(tmp_path)
    assert written
    # D and S leave to the core's sides, 5.7 um from the axis, from a top plate
    # 0.2 um inside the MIM and a bottom plate 0.6 um outside it
    c1, c2 = script_size("c1_side") / 2, script_size("c2_side") / 2
    assert leads["D"] == pytest.approx((5.7 - c1 + 0.2, 5.7 - c1 - 0.6), abs=0.01)
    assert leads["S"] == pytest.approx((5.7 - c2 + 0.2, 5.7 - c2 - 0.6), abs=0.01)
    assert leads["T"] == pytest.approx((1.1, 0.3), abs=0.01)


def test_wider_core_lengthens_the_side_leads_only(tmp_path):
    leads, _ = draw(tmp_path, half_width=6.2, c1_side=4.8, c2_side=6.7)
    assert leads["D"] == pytest.approx((4.0, 3.2), abs=0.01)
    assert leads["S"] == pytest.approx((3.05, 2.25), abs=0.01)
    assert leads["T"] == pytest.approx((1.1, 0.3), abs=0.01)


def test_smaller_capacitor_lengthens_its_own_leads(tmp_path):
    leads, _ = draw(tmp_path, c1_side=3.8, c2_side=6.7)
    assert leads["D"] == pytest.approx((4.0, 3.2), abs=0.01)
    assert leads["S"] == pytest.approx((2.55, 1.75), abs=0.01)


def test_garbled_size_draws_nothing(tmp_path):
    leads, written = draw(tmp_path, c2_side="6.7um")
    assert not written
    assert "S" not in leads


def test_buffer_pins_and_leads(tmp_path):
    leads, gds = run_script(tmp_path, BUFFER)
    assert gds.is_file()
    labels = gds_strings(gds)
    for pin in ["IN_P", "IN_N", "LO_P", "LO_N", "IBUF", "VDD", "VSS"]:
        assert labels.count(pin) == 1, pin
    # LO leaves to the sides, 6 um from the axis, from the centring capacitor's plates
    half = script_size("cload_side", BUFFER) / 2
    assert leads["LO"] == pytest.approx((6.0 - half + 0.2, 6.0 - half - 0.6), abs=0.01)
    assert leads["IN"] == pytest.approx((1.1, 1.1), abs=0.01)


def test_wider_buffer_lengthens_the_lo_leads(tmp_path):
    leads, _ = run_script(tmp_path, BUFFER, half_width=6.5)
    half = script_size("cload_side", BUFFER) / 2
    assert leads["LO"] == pytest.approx((6.5 - half + 0.2, 6.5 - half - 0.6), abs=0.01)
    assert leads["IN"] == pytest.approx((1.1, 1.1), abs=0.01)


def test_garbled_buffer_size_draws_nothing(tmp_path):
    leads, gds = run_script(tmp_path, BUFFER, cin_w="4.4um")
    assert not gds.is_file()
    assert "LO" not in leads

"""Runs a measure deck in ngspice and reads the figures it prints as name = value."""

import re
import shutil
import subprocess

import pytest


def run_deck(tmp_path, deck):
    """Figures printed by the deck, each once, and ngspice's whole output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "measure.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found, result.stdout + result.stderr

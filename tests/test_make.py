"""Make targets from a fresh clone: each builds what its benches need before it runs them."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS_RECIPE = "layout/crav_core.tcl"
BUFFER_RECIPE = "layout/crav_buffer.tcl"
RTL_RECIPE = "iverilog"

NEEDS = {
    "tune": [GDS_RECIPE, BUFFER_RECIPE],
    "pn": [GDS_RECIPE, BUFFER_RECIPE],
    "count": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE],
    "pn-band": [GDS_RECIPE, BUFFER_RECIPE],
    "crossings": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE],
    "model-records": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE],
    "core-pex": [GDS_RECIPE],
    "test": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE],
    "signoff": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE],
    "datasheet": [GDS_RECIPE, BUFFER_RECIPE, RTL_RECIPE, "pn-band CORNER=tt", "pn-band CORNER=ss"],
}


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """The tracked files alone, as a fresh clone has them, with no build folder."""
    target = tmp_path_factory.mktemp("clone")
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, files.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    assert not (target / "build").exists()
    return target


def dry_run(clone, *arguments):
    result = subprocess.run(["make", "-n", *arguments], cwd=clone, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", sorted(NEEDS))
def test_target_builds_its_inputs_first(clone, target):
    plan = dry_run(clone, "--always-make" if target == "datasheet" else "-s", target)
    for recipe in NEEDS[target]:
        assert recipe in plan, f"make {target} on a fresh clone does not run {recipe}"


def own_venv():
    """The project's venv when make has built it, so the clone installs no packages of its own."""
    venv = ROOT / "build" / "venv"
    return [f"VENV={venv}"] if (venv / "installed").is_file() else []


def test_count_runs_from_an_empty_build_folder(clone):
    # RUN=true stands in for the bench itself, so only the prerequisites run
    result = subprocess.run(["make", "count", "RUN=true", *own_venv()], cwd=clone,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (clone / "build" / "layout" / "crav_core.gds").stat().st_size > 0
    assert (clone / "build" / "rtl" / "crav_counter.vvp").is_file()


def test_tune_refuses_a_vtune(clone):
    result = subprocess.run(["make", "tune", "VTUNE=2"], cwd=clone, capture_output=True, text=True)
    assert result.returncode != 0
    assert "outside 0.1 to 1.1" in result.stderr


def test_venv_comes_from_the_system_python(clone, tmp_path):
    # a python3 first on PATH, as pyenv puts one, must not become the venv's base
    (tmp_path / "python3").write_text("#!/bin/sh\nexit 1\n")
    (tmp_path / "python3").chmod(0o755)
    path = f"{tmp_path}:{os.environ['PATH']}"
    result = subprocess.run(["make", "-n", "-s", "-B", "tank"], cwd=clone, capture_output=True, text=True,
                            env=dict(os.environ, PATH=path))
    assert result.returncode == 0, result.stderr
    plan = result.stdout.splitlines()
    venv = [line for line in plan if " -m venv build/venv" in line]
    assert len(venv) == 1 and venv[0].split()[0] in ("/usr/bin/python3", "/bin/python3"), plan
    assert "build/venv/bin/python3 -m crav.tank --k12 0.50 --k13 0.02 --k23 0.22" in plan


def test_venv_comes_first_on_path(clone):
    rule = "show:\n\t@echo $$PATH\n"
    result = subprocess.run(["make", "-s", "-f", "Makefile", "-f", "-", "show"], cwd=clone, input=rule,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split(":")[0] == str(clone / "build" / "venv" / "bin")

"""The CI script's closing time line."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / ".ci" / "run"
LINE = re.compile(r"^ci: wall time (\d+) s, CPU ([\d.]+) minutes \(user\+sys of all children\) on (\d+) cores$", re.M)


def timing_lines():
    lines = CI.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("stat=$(< /proc"))
    last = next(index for index, line in enumerate(lines) if line.startswith('echo "ci: wall time'))
    return "\n".join(lines[first:last + 1])


def run_timed(children):
    script = f"set -euo pipefail\nstart=$(date +%s)\n{children}\n{timing_lines()}\n"
    return subprocess.run(["bash", "-c", script], capture_output=True, text=True, timeout=120)


def test_cpu_counts_every_child_and_grandchild():
    # two 6 s loops side by side in a grandchild: 0.2 CPU-minutes in about 6 s of wall time
    busy = f"{sys.executable} -c 'import time\nwhile time.process_time() < 6: pass'"
    result = run_timed(f"bash -c \"{busy} & {busy}; wait\"")
    assert result.returncode == 0, result.stderr
    match = LINE.search(result.stdout)
    assert match, result.stdout
    wall, cpu, cores = int(match[1]), float(match[2]), int(match[3])
    assert cpu == 0.2
    assert 5 <= wall <= 9
    assert cores >= 1


def test_command_name_with_spaces_and_parentheses(tmp_path):
    # the process name may hold ") ", so the fields are counted from the last one
    fields = ["S"] + ["0"] * 12 + ["3000", "600"] + ["0"] * 30
    source = tmp_path / "stat"
    source.write_text("4242 (a) b) " + " ".join(fields) + "\n")
    lines = timing_lines().replace("/proc/$$/stat", str(source))
    result = subprocess.run(["bash", "-c", f"set -euo pipefail\nstart=$(date +%s)\n{lines}\n"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    hz = int(subprocess.run(["getconf", "CLK_TCK"], capture_output=True, text=True, check=True).stdout)
    assert float(LINE.search(result.stdout)[2]) == round(3600 / hz / 60, 1)


def test_idle_shell_reports_no_cpu():
    result = run_timed("sleep 1")
    assert result.returncode == 0, result.stderr
    assert float(LINE.search(result.stdout)[2]) == 0.0


@pytest.mark.parametrize("stat", [None, "4242 (run) S 1 4242 4242 0 -1 4194560 900 2000 0 0 1 2\n"])
def test_missing_or_short_stat_fails(tmp_path, stat):
    source = tmp_path / "stat"
    if stat is not None:
        source.write_text(stat)
    lines = timing_lines().replace("/proc/$$/stat", str(source))
    result = subprocess.run(["bash", "-c", f"set -euo pipefail\nstart=0\n{lines}\n"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "CPU" not in result.stdout


def test_ci_installs_into_the_venv_and_stays_in_the_clone():
    text = CI.read_text()
    assert "python3-venv" in text
    assert "make deps" in text and "pip install" not in text
    assert "../shared" not in text and "/shared" not in text

import math

import numpy as np
import pytest

from crav import tank

NAMES = ("l1", "l2", "l3", "k12", "k13", "k23", "c1", "c2", "c3")


def values(**changes):
    table = dict(tank.DEFAULTS, **changes)
    return [table[name] for name in NAMES]


def eigen_modes(l1, l2, l3, k12, k13, k23, c1, c2, c3):
    m12, m13, m23 = k12 * math.sqrt(l1 * l2), k13 * math.sqrt(l1 * l3), k23 * math.sqrt(l2 * l3)
    inductance = np.array([[l1, m12, m13], [m12, l2, m23], [m13, m23, l3]])
    eigen = np.linalg.eigvals(inductance @ np.diag([c1, c2, c3])).real
    return sorted(1 / (2 * math.pi * np.sqrt(eigen)))


def test_specification_couplings_agree_with_eigenvalues():
    point = values(k12=0.40, k13=0.30, k23=0.25)
    expected = eigen_modes(*point)
    assert tank.closed_form(*point) == pytest.approx(expected, rel=1e-9)
    assert tank.numpy_roots(*point) == pytest.approx(expected, rel=1e-9)


def test_zero_coupling_gives_each_branch():
    point = values(k12=0.0, k13=0.0, k23=0.0)
    own = sorted(1 / (2 * math.pi * math.sqrt(tank.DEFAULTS[f"l{n}"] * tank.DEFAULTS[f"c{n}"])) for n in (1, 2, 3))
    assert tank.closed_form(*point) == pytest.approx(own, rel=1e-9)
    assert tank.numpy_roots(*point) == pytest.approx(own, rel=1e-9)


def test_two_coupled_branches_by_hand():
    # L1 C1 and L2 C2 with k12 = 0.5 solve a quadratic in w^2, L3 C3 stands alone
    point = [300e-12, 200e-12, 100e-12, 0.5, 0.0, 0.0, 100e-15, 50e-15, 30e-15]
    expected = [27.609789e9, 61.162597e9, 91.888149e9]
    assert tank.closed_form(*point) == pytest.approx(expected, rel=1e-6)


def test_triple_root():
    point = [100e-12, 100e-12, 100e-12, 0.0, 0.0, 0.0, 100e-15, 100e-15, 100e-15]
    expected = 1 / (2 * math.pi * math.sqrt(100e-12 * 100e-15))
    assert tank.closed_form(*point) == pytest.approx([expected] * 3, rel=1e-9)


def test_spice_agrees_at_specification_couplings(tmp_path):
    assert tank.main(["--k12", "0.40", "--k13", "0.30", "--k23", "0.25", "--out", str(tmp_path)]) == 0


def test_spice_agrees_with_zero_coupling(tmp_path):
    assert tank.main(["--k12", "0", "--k13", "0", "--k23", "0", "--out", str(tmp_path)]) == 0


@pytest.mark.parametrize("argv", [
    ["--k12", "abc", "--k13", "0.3", "--k23", "0.25"],
    ["--k12", "0.4", "--k13", "0.3"],
    ["--k12", "--k13", "0.3", "--k23", "0.25"],
    ["--k12", "0.4", "--k13", "0.3", "--k23", "0.25", "--l1", "nan"],
])
def test_garbled_arguments_fail(argv):
    with pytest.raises(SystemExit) as stop:
        tank.main(argv)
    assert stop.value.code != 0


@pytest.mark.parametrize("argv", [
    ["--k12", "1.0", "--k13", "0.3", "--k23", "0.25"],
    ["--k12", "-0.1", "--k13", "0.3", "--k23", "0.25"],
    ["--k12", "0.9", "--k13", "0.9", "--k23", "0.0"],
    ["--k12", "0.4", "--k13", "0.3", "--k23", "0.25", "--c2", "0"],
])
def test_impossible_tank_fails(argv, tmp_path):
    assert tank.main(argv + ["--out", str(tmp_path)]) != 0

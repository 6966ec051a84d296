"""crav.detector: the followers' transfer, its inversion and the post scripts' parsing."""

import math

import numpy
import pytest

from crav import detector
from crav.detector import TransferError

TEMPERATURES = [-40, 27, 105]
PLAIN = {"ideality": 1.0, "factor": 1.0, "ratio": 1.5}


def char_log(lo_values, errors_pct, temp_c=27):
    """A detector_char log whose points read errors_pct high through the datasheet's transfer."""
    lines = ["Circuit: detector characterisation", "Doing analysis at TEMP = 27.000000"]
    for index, (lo_vppd, error) in enumerate(zip(lo_values, errors_pct), 1):
        amp_v = detector.reading(lo_vppd * (1 + error / 100), temp_c)
        lines.append(f"point {index} lo_vppd {lo_vppd} amp_v {amp_v!r} cm2_v 0.0012 cm_dc 1.1957")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, log, temp_c=27):
    (tmp_path / "run.sp").write_text(f"* run at tt\n.temp {temp_c}\n.param vdd=1.2\n")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


LO = [0.4, 0.55, 0.7, 0.9, 1.05, 1.2]


# transfer
def test_reading_known_answer():
    # 0.6 Vppd at 27 C is x = 0.15 / Vt = 5.7994, and ln I0(x) = 4.0254
    thermal = 8.617333262e-5 * 300.15
    expected = thermal * math.log(numpy.i0(0.15 / thermal)) + thermal * math.log(1.5)
    assert expected == pytest.approx(0.114605, abs=2e-6)
    assert detector.reading(0.6, 27, **PLAIN) == pytest.approx(expected, abs=1e-9)


def test_reading_catches_swing_and_sign():
    truth = detector.reading(0.6, 27, **PLAIN)
    assert abs(detector.reading(0.6, 27, 1.0, 2.0, 1.5) - truth) > 0.05
    thermal = detector.thermal_voltage(27)
    swapped = truth - 2 * thermal * math.log(1.5)
    assert abs(swapped - truth) > 0.02
    assert detector.reading(0, 27, **PLAIN) == pytest.approx(thermal * math.log(1.5), abs=1e-12)


def test_large_swing_follows_the_peak():
    # far above Vt the followers sit Vt ln sqrt(2 pi x) under the peak
    thermal = detector.thermal_voltage(27)
    argument = 0.5 / thermal
    expected = 0.5 - thermal * 0.5 * math.log(2 * math.pi * argument) + thermal / (8 * argument)
    assert detector.reading(2.0, 27, 1.0, 1.0, 1.0) == pytest.approx(expected, abs=2e-5)


@pytest.mark.parametrize("temp_c", TEMPERATURES)
@pytest.mark.parametrize("swing", [0.05, 0.3, 0.6, 1.2, 2.5])
def test_inversion_returns_the_swing(temp_c, swing):
    assert detector.vppd(detector.reading(swing, temp_c), temp_c) == pytest.approx(swing, abs=1e-6)
    assert detector.vppd(detector.reading(swing, temp_c, **PLAIN), temp_c, **PLAIN) == pytest.approx(swing, abs=1e-6)


@pytest.mark.parametrize("temp_c", TEMPERATURES)
def test_dead_floor_reads_zero(temp_c):
    floor = detector.floor(temp_c)
    assert floor == pytest.approx(detector.thermal_voltage(temp_c) * math.log(detector.SINK_RATIO))
    assert detector.vppd(floor, temp_c) == 0
    assert detector.vppd(floor - 0.005, temp_c) == 0
    assert detector.vppd(floor + 0.005, temp_c) > 0.05


def test_temperature_matters():
    # a hotter follower falls further under the peak, so one reading means more swing
    amp_v = detector.reading(0.6, 27, **PLAIN)
    assert detector.vppd(amp_v, 105, **PLAIN) == pytest.approx(0.6235, abs=1e-3)
    assert detector.vppd(amp_v, -40, **PLAIN) == pytest.approx(0.5774, abs=1e-3)


@pytest.mark.parametrize("amp_v, temp_c", [(float("nan"), 27), (0.1, float("nan")), (0.1, -300), (5.0, 27)])
def test_inversion_refuses(amp_v, temp_c):
    with pytest.raises(TransferError):
        detector.vppd(amp_v, temp_c)


# characterisation
@pytest.mark.parametrize("errors, worst", [
    ([0, 5, 0, 0, -8, 0], 8),
    ([0, -8, 0, 0, 5, 0], 8),
    ([9, 0, 0, 0, 0, -2], 9),
    ([-2, 0, 0, 0, 0, 9], 9),
])
def test_worst_error_is_picked(errors, worst):
    found = figures(detector.characterise(char_log(LO, errors), 27))
    assert found["error_pct"] == pytest.approx(worst, abs=1e-4)


def test_error_at_0p6_is_interpolated():
    # 0.6 lies a third of the way from 0.55 to 0.7
    found = figures(detector.characterise(char_log(LO, [0, -3, 6, 0, 0, 0]), 27))
    assert found["error_0p6_pct"] == pytest.approx(0, abs=1e-4)
    found = figures(detector.characterise(char_log(LO, [0, 3, 9, 0, 0, 0]), 27))
    assert found["error_0p6_pct"] == pytest.approx(5, abs=1e-4)


def test_0p6_must_be_bracketed():
    with pytest.raises(TransferError):
        detector.characterise(char_log([0.7, 0.8, 0.9, 1.0, 1.1, 1.2], [0] * 6), 27)


def test_char_job_reads_the_run_temperature(tmp_path):
    folder = run_folder(tmp_path, char_log(LO, [0] * 6, temp_c=105), temp_c=105)
    assert detector.run_temperature(folder) == 105
    found = figures(detector.characterise((folder / "run.log").read_text(), 105))
    assert found["error_pct"] == pytest.approx(0, abs=1e-4)
    wrong = figures(detector.characterise((folder / "run.log").read_text(), 27))
    assert wrong["error_pct"] > 3


def garble(log, old, new):
    assert old in log
    return log.replace(old, new, 1)


GOOD = char_log(LO, [0] * 6)


@pytest.mark.parametrize("log", [
    GOOD.rsplit(" cm2_v", 1)[0] + "\n",                                   # last line cut
    garble(GOOD, "point 3 lo_vppd 0.7", "point 3 lo_vppd 0.7x"),           # not a number
    garble(GOOD, "point 4 lo_vppd 0.9", "point 4 lo_vppd nan"),            # no measured LO
    garble(GOOD, "point 6 lo_vppd 1.2 amp_v", "point 6 lo_vppd 1.2 amplitude"),  # garbled line
    garble(GOOD, "point 2 ", "point 3 "),                                  # repeated point
    "\n".join(line for line in GOOD.split("\n") if not line.startswith("point 2")),  # missing point
    "\n".join(line for line in GOOD.split("\n") if not line.startswith(("point 2", "point 5"))),  # four points
    "Circuit: detector characterisation\n",                                # no points
])
def test_char_refuses_bad_logs(log):
    with pytest.raises(TransferError):
        detector.characterise(log, 27)


# top and dead-LO benches
def test_top_job(tmp_path):
    amp_v = detector.reading(0.8 * 1.06, 27)
    lines = detector.top(f"amp_v               =  {amp_v:.6e} from= 2e-08 to= 5.2e-08\n"
                         f"amp_v = {amp_v!r}\nlo_vppd_top = 0.8\n", 27)
    found = figures(lines)
    assert found["amp_vppd"] == pytest.approx(0.848, abs=1e-5)
    assert found["detector_error_pct"] == pytest.approx(6, abs=1e-3)
    low = figures(detector.top(f"amp_v = {detector.reading(0.8 * 0.94, 27)!r}\nlo_vppd_top = 0.8\n", 27))
    assert low["detector_error_pct"] == pytest.approx(6, abs=1e-3)


@pytest.mark.parametrize("log", [
    "lo_vppd_top = 0.8\n",                                   # no reading
    "amp_v = 0.15\n",                                        # no LO
    "amp_v = 0.15\namp_v = 0.16\nlo_vppd_top = 0.8\n",       # printed twice
    "amp_v = 0.15\nlo_vppd_top = big\n",                     # not a number
    "amp_v = nan\nlo_vppd_top = 0.8\n",                      # not finite
    "amp_v = 0.15\nlo_vppd_top = 0\n",                       # no swing
])
def test_top_refuses(log):
    with pytest.raises(TransferError):
        detector.top(log, 27)


def test_dead_job():
    floor = detector.floor(27)
    assert figures(detector.dead(f"dead_amp_v = {floor - 0.002}\n", 27))["dead_vppd"] == 0
    # the planted replica slip reads about Vt ln 6 - Vt ln 1.5 more
    slipped = detector.thermal_voltage(27) * math.log(6)
    assert figures(detector.dead(f"dead_amp_v = {slipped}\n", 27))["dead_vppd"] > 0.1
    with pytest.raises(TransferError):
        detector.dead("amp_ref_v = 0.49\n", 27)


# command line, as signoff's post runs it
def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, char_log(LO, [0, 0, 4, 0, 0, 0], temp_c=-40), temp_c=-40)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert detector.main(["char"]) == 0
    found = figures(capsys.readouterr().out.splitlines())
    assert found["error_pct"] == pytest.approx(4, abs=1e-4)


@pytest.mark.parametrize("case", ["no log", "no deck", "two temps", "empty log"])
def test_main_fails_without_its_inputs(tmp_path, capsys, case):
    folder = run_folder(tmp_path, None if case == "no log" else ("" if case == "empty log" else GOOD))
    if case == "no deck":
        (folder / "run.sp").unlink()
    if case == "two temps":
        (folder / "run.sp").write_text(".temp 27\n.temp 105\n")
    assert detector.main(["char", "--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert detector.main(["dead"]) == 1


# fits
def plain_log(factor, ratio):
    lines = [f"point {index} lo_vppd {lo_vppd} amp_v {detector.reading(lo_vppd, 27, 1.0, factor, ratio)!r} "
             f"cm2_v 0.05 cm_dc 1.1957" for index, lo_vppd in enumerate(LO, 1)]
    return "\n".join(lines) + "\n"


def test_fit_finds_the_swing_factor():
    assert detector.fit(plain_log(1.3, 1.6), 27, ratio=1.6) == pytest.approx(1.3, abs=1e-5)
    assert detector.fit(plain_log(0.9, 1.6), 27, ratio=1.6) == pytest.approx(0.9, abs=1e-5)


def test_fit_offset_finds_both():
    factor, ratio = detector.fit_offset(plain_log(0.95, 1.2), 27)
    assert factor == pytest.approx(0.95, abs=1e-5)
    assert ratio == pytest.approx(1.2, abs=1e-4)

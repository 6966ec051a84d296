"""Readers behind the datasheet plots."""

import math

import numpy as np
import pytest

from crav import plot


def test_figures_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\npn_tank_dbc = -109.3\nf_ghz = 23.0\npn_tail_dbc = -inf\nnote = pending\n")
    figures = plot.read_figures(log)
    assert figures["pn_tank_dbc"] == -109.3
    assert figures["f_ghz"] == 23.0
    assert figures["pn_tail_dbc"] == -math.inf
    assert "note" not in figures


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.read_figures(tmp_path / "run.log")


def test_tuning_gain_of_a_known_curve():
    vtune = np.array([0.1, 0.3, 0.6, 1.1])
    table = np.column_stack([vtune, 21 + 3 * vtune, vtune, vtune])
    midpoints, gain = plot.tuning_gain(table)
    assert np.allclose(midpoints, [0.2, 0.45, 0.85])
    assert np.allclose(gain, 3.0)


def test_tuning_gain_sign_follows_the_curve():
    vtune = np.array([0.1, 0.6, 1.1])
    table = np.column_stack([vtune, 24 - 2 * vtune, vtune, vtune])
    assert np.allclose(plot.tuning_gain(table)[1], -2.0)


def test_tuning_gain_refuses_unordered_points():
    table = np.array([[0.6, 22, 1, 1], [0.1, 21, 1, 1]])
    with pytest.raises(plot.PlotError):
        plot.tuning_gain(table)


def test_garbled_tune_data_fails(tmp_path):
    data = tmp_path / "tune.data"
    data.write_text("vtune_v f_ghz drain_vppd lo_vppd\n0.1 21.4 1.2\n0.2 21.7 1.2 0.9\n")
    with pytest.raises(plot.PlotError):
        plot.read_tune(data)


def test_wrdata_pairs(tmp_path):
    data = tmp_path / "startup.data"
    data.write_text("0 1 0 5\n1e-9 -1 1e-9 6\n")
    time, (first, second) = plot.read_wrdata(data, 2)
    assert list(time) == [0, 1e-9]
    assert list(first) == [1, -1]
    assert list(second) == [5, 6]


def test_corner_from_run_folder(tmp_path):
    assert plot.corner_of(tmp_path / "ss_cold_vtune_0.6" / "run.log", tmp_path) == "ss_cold"
    assert plot.corner_of(tmp_path / "tt" / "run.log", tmp_path) == "tt"
    with pytest.raises(plot.PlotError):
        plot.corner_of(tmp_path / "nokit" / "run.log", tmp_path)


def test_pn_parts_need_every_part(tmp_path):
    for corner, tank in (("tt", -109.3), ("ff_hot", -108.0)):
        folder = tmp_path / "pn" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"pn_1mhz_dbc = -104\npn_tank_dbc = {tank}\npn_devices_dbc = -109\n"
            "pn_vtune_dbc = -109\npn_tail_dbc = -120\n")
    parts = plot.pn_parts(tmp_path)
    assert parts["tt"]["pn_tank_dbc"] == -109.3
    assert parts["ff_hot"]["pn_tank_dbc"] == -108.0
    (tmp_path / "pn" / "tt" / "command.log").write_text("pn_1mhz_dbc = -104\n")
    with pytest.raises(plot.PlotError):
        plot.pn_parts(tmp_path)


def test_band_points_sorted_by_carrier(tmp_path):
    for name, f, pn in (("tt_vtune_1.1", 24.5, -103.0), ("tt_vtune_0.1", 21.4, -105.0)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "command.log").write_text(f"f_ghz = {f}\npn_1mhz_dbc = {pn}\n")
    assert plot.band_points(tmp_path) == {"tt": [(21.4, -105.0), (24.5, -103.0)]}


def test_no_runs_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.plot_tune(tmp_path, tmp_path / "tune.png")

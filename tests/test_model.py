import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from crav import model, wave

KNOTS = [model.Point(vtune, f, amplitude, 0.0, supply) for vtune, f, amplitude, supply in [
    (0.1, 21.39e9, 0.495, 8.34e-3), (0.3, 21.49e9, 0.511, 8.34e-3), (0.5, 21.89e9, 0.551, 8.34e-3),
    (0.7, 22.71e9, 0.539, 8.39e-3), (0.9, 23.75e9, 0.478, 8.52e-3), (1.1, 24.46e9, 0.482, 8.71e-3)]]


def sine_run(f=23e9, amplitude=0.5, current=-8e-3, stop=model.STOP, step=0.25e-12):
    time = np.arange(0.0, stop + step / 2, step)
    lo = amplitude * np.sin(2 * np.pi * f * time)
    mixer = 0.96 * lo
    supply = current + 1e-3 * np.sin(4 * np.pi * f * time)
    return time, lo, mixer, supply


# measurements

def test_measure_known_sine():
    point = model.measure(0.6, *sine_run())
    assert point.f == pytest.approx(23e9, rel=1e-5)
    assert point.amplitude == pytest.approx(0.5, rel=1e-3)
    assert point.lo_vppd == pytest.approx(0.96, rel=1e-3)
    assert point.supply == pytest.approx(8e-3, rel=1e-4)


def test_measure_is_not_off_by_two():
    assert model.measure(0.6, *sine_run(f=17e9)).f == pytest.approx(17e9, rel=1e-5)
    assert model.measure(0.6, *sine_run(f=34e9)).f == pytest.approx(34e9, rel=1e-5)


def test_supply_current_is_what_the_source_delivers():
    assert model.measure(0.6, *sine_run(current=-5e-3)).supply == pytest.approx(5e-3, rel=1e-4)
    assert model.measure(0.6, *sine_run(current=2e-3)).supply == pytest.approx(-2e-3, rel=1e-4)


@pytest.mark.parametrize("f", [11.5e9, 46e9])
def test_measure_refuses_a_run_off_the_fundamental(f):
    with pytest.raises(model.ModelError):
        model.measure(0.6, *sine_run(f=f))


def test_measure_refuses_a_dead_oscillator():
    with pytest.raises(model.ModelError):
        model.measure(0.6, *sine_run(amplitude=0.01))


def test_measure_refuses_a_garbled_waveform():
    time, lo, mixer, supply = sine_run()
    lo[len(lo) // 2] = np.nan
    with pytest.raises(wave.WaveformError):
        model.measure(0.6, time, lo, mixer, supply)


def test_window_mean():
    time = np.linspace(0.0, 1e-9, 1001)
    assert model.window_mean(time, 2 + np.sin(2 * np.pi * 5e9 * time), 0.1e-9, 0.9e-9) == pytest.approx(2, rel=1e-4)
    assert model.window_mean(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.window_mean(time, time, 0.5e-9, 2e-9)


def point(vtune, f):
    return model.Point(vtune, f, 0.5, 1.0, 8e-3)


def test_worst_error_takes_the_larger_in_either_order():
    core = [point(0.2, 22e9), point(0.4, 23e9)]
    low_first = [point(0.2, 22.022e9), point(0.4, 23.115e9)]
    high_first = [point(0.2, 22.11e9), point(0.4, 23.023e9)]
    assert model.worst_error(core, low_first) == pytest.approx(0.5, rel=1e-6)
    assert model.worst_error(core, high_first) == pytest.approx(0.5, rel=1e-6)
    assert model.worst_error(core, [point(0.2, 21.89e9), point(0.4, 23e9)]) == pytest.approx(0.5, rel=1e-6)


def test_worst_error_needs_every_point():
    with pytest.raises(model.ModelError):
        model.worst_error([point(0.2, 22e9), point(0.4, 23e9)], [point(0.2, 22e9)])
    with pytest.raises(model.ModelError):
        model.worst_error([], [point(0.2, 22e9)])


def test_bench_figures_pick_the_worst_in_either_order():
    knots = [model.Point(vtune, 21e9 + vtune * 3e9, 0.5, 1.0, 8e-3) for vtune in model.KNOTS]
    core = [model.Point(vtune, 21e9 + vtune * 3e9, 0.5, 1.0, 8e-3) for vtune in model.BETWEEN]
    runs = [model.Point(0.1, 21.3e9, 0.5, 0.9, 8.1e-3), model.Point(0.6, 22.9e9, 0.5, 0.7, 8.4e-3),
            model.Point(1.1, 24.3e9, 0.5, 0.8, 8.2e-3)]
    runs += [model.Point(vtune, 21e9 + vtune * 3e9, 0.5, 1.0, 8e-3) for vtune in (0.2, 0.4, 0.8, 1.0)]
    for order in (runs, runs[::-1]):
        figures = model.bench_figures(knots, core, order)
        assert figures["f_min_ghz"] == pytest.approx(21.3)
        assert figures["f_max_ghz"] == pytest.approx(24.3)
        assert figures["lo_vppd"] == pytest.approx(0.7)
        assert figures["supply_ma"] == pytest.approx(8.4)
        assert figures["f_error_pct"] == pytest.approx(100 * 0.1e9 / 22.8e9)
    with pytest.raises(model.ModelError):
        model.bench_figures(knots, core, runs[1:])


# knot table

def test_knot_table_round_trip(tmp_path):
    path = tmp_path / "knots.csv"
    model.write_knots(path, KNOTS)
    assert model.read_knots(path) == pytest.approx(KNOTS)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:4],
    lambda lines: [lines[0]] + [lines[2], lines[1]] + lines[3:],
    lambda lines: lines[:3] + ["0.5,fast,0.5,1,0.008"] + lines[4:],
    lambda lines: ["vtune,f,amplitude"] + lines[1:],
    lambda lines: lines[:2] + [lines[2].replace("2.149e+10", "-2.149e+10")] + lines[3:],
])
def test_knot_table_refuses_garbled_files(tmp_path, edit):
    path = tmp_path / "knots.csv"
    model.write_knots(path, KNOTS)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(model.ModelError):
        model.read_knots(path)


def test_knot_table_must_exist(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_knots(tmp_path / "knots.csv")


def test_model_card_takes_six_knots():
    card = model.model_card(KNOTS, lo_on=False)
    assert "lo_on=0" in card and "freq6=2.446e+10" in card and "vtune3=0.5" in card
    with pytest.raises(model.ModelError):
        model.model_card(KNOTS[:5])


# the compiled model

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build(folder), model.model_card(KNOTS)


def test_model_reproduces_its_knots(compiled):
    folder, osdi, card = compiled
    for knot in (KNOTS[0], KNOTS[2], KNOTS[5]):
        run = model.model_run(card, osdi, 1.2, folder, knot.vtune)
        assert run.f == pytest.approx(knot.f, rel=1e-4)
        assert run.amplitude == pytest.approx(knot.amplitude, rel=1e-3)
        assert run.supply == pytest.approx(knot.supply, rel=1e-6)
        # the mixer-input model passes 0.96 of the fundamental
        assert run.lo_vppd == pytest.approx(2 * 0.96 * knot.amplitude, rel=0.01)


def test_model_frequency_holds_over_a_long_run(compiled):
    # The phase node reaches 3000 rad in 20 ns, where the solver's relative
    # tolerance alone would allow a whole radian of error.
    folder, osdi, card = compiled
    run = model.model_run(card, osdi, 1.2, folder, 0.9, start=0.5e-9, stop=20e-9)
    assert run.f == pytest.approx(KNOTS[4].f, rel=1e-4)


def test_model_interpolates_between_knots(compiled):
    folder, osdi, card = compiled
    vtune = [knot.vtune for knot in KNOTS]
    curve = PchipInterpolator(vtune, [knot.f for knot in KNOTS])
    for between in (0.2, 0.6, 1.0):
        run = model.model_run(card, osdi, 1.2, folder, between)
        assert run.f == pytest.approx(float(curve(between)), rel=1e-5)
        low, high = [knot.f for knot in KNOTS if abs(knot.vtune - between) < 0.11]
        assert low < run.f < high


def test_model_holds_its_ends(compiled):
    folder, osdi, card = compiled
    assert model.model_run(card, osdi, 1.2, folder, 1.3).f == pytest.approx(KNOTS[5].f, rel=1e-4)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCE", tmp_path / "missing.va")
    with pytest.raises(model.ModelError):
        model.build(tmp_path)

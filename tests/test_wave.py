import numpy as np
import pytest

from crav import wave


def sine(f, t_end=2e-9, step=0.2e-12, phase=0.0, amplitude=0.4):
    time = np.arange(0.0, t_end, step)
    return time, amplitude * np.sin(2 * np.pi * f * time + phase)


def test_frequency_of_known_sine():
    time, signal = sine(23e9)
    assert wave.frequency(time, signal, 0.2e-9, 1.9e-9) == pytest.approx(23e9, rel=1e-5)


def test_frequency_is_not_off_by_two():
    time, signal = sine(11.5e9)
    assert wave.frequency(time, signal, 0.0, 2e-9) == pytest.approx(11.5e9, rel=1e-5)


def test_rising_edge_not_falling():
    time, signal = sine(1e9, t_end=3e-9, step=1e-12)
    crossings = wave.rising_crossings(time, signal)
    assert crossings[0] == pytest.approx(1e-9, abs=1e-15)
    assert wave.rising_crossings(time, -signal)[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_amplitude():
    time, signal = sine(23e9, amplitude=0.37)
    assert wave.amplitude(time, signal, 0.5e-9, 1.5e-9) == pytest.approx(0.37, rel=1e-3)


def test_too_few_cycles_fails():
    time, signal = sine(1e9, t_end=2e-9)
    with pytest.raises(wave.WaveformError):
        wave.frequency(time, signal, 0.0, 2e-9)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(wave.WaveformError):
        wave.rising_crossings(time, signal)

import math
from pathlib import Path

import numpy as np
import pytest

from crav import pn, spice

CASES = Path(__file__).parent / "cases"
L, C, R, G, VS = 400e-12, 120e-15, 500.0, 4e-3, 0.2


class TanhOscillator:
    """A noiseless tanh conductance across an RLC tank: only the tank's resistor makes noise."""

    plus, minus = "p", "n"
    bias_nodes = ["p", "n"]
    iref = 0.0
    vtune_range = (0.1, 1.1)
    vtune_resistance = 0.0
    tuned = False
    tail = False

    def __init__(self, folder, r=R):
        self.corner = pn.Corner("", "", 1.2, 2.5, 27.0, Path(folder))
        self.params = f".param l={L} c={C} r={r} g={G} vs={VS}\n.include {CASES / 'pn_tanh_tank.sp'}\n"

    def circuit(self, vtune, iref=None):
        return self.params + ".options method=gear reltol=1e-4\n"

    def passive(self, vtune):
        return self.circuit(vtune).replace(f"g={G}", "g=0")

    def frozen(self, bias, vtune):
        return (f"Vforce_D_P P 0 dc {bias['p']:.6f}\n"
                f"Vforce_D_N N 0 dc {bias['n']:.6f}\n"
                f"B_negative P N I = {-G * VS} * tanh(V(P, N) / {VS})\n")


def closed_form_dbc(amplitude, r=R):
    """kT R w0^2 / (V0^2 Q^2 dw^2) for a tank whose only noise is its resistor."""
    kt = pn.BOLTZMANN * 300.15
    return 10 * math.log10(kt / (r * C ** 2 * amplitude ** 2 * (2 * math.pi * pn.OFFSET_HZ) ** 2))


@pytest.fixture(scope="module")
def tanh_estimate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pn_tanh")
    return pn.estimate(TanhOscillator(folder), folder, vtune=0.6)


def test_tanh_tank_matches_closed_form(tanh_estimate):
    expected = closed_form_dbc(tanh_estimate["amplitude_vpd"])
    assert tanh_estimate["f_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C)) / 1e9, rel=0.02)
    assert tanh_estimate["tank_rp_ohm"] == pytest.approx(R, rel=0.02)
    assert tanh_estimate["pn_1mhz_dbc"] == pytest.approx(expected, abs=1.0)


def test_isf_of_a_sine_tank(tanh_estimate):
    # an ideal LC tank has h = sin(phi) / (C V0), whose rms is 1 / (sqrt(2) C V0)
    expected = 1 / (math.sqrt(2) * C * tanh_estimate["amplitude_vpd"]) * 1e-15
    assert tanh_estimate["isf_rms_v_per_fc"] == pytest.approx(expected, rel=0.1)


def test_third_harmonic_of_a_tanh_tank(tanh_estimate):
    # v3/v1 = (I3/I1) |Z(3 w0)| / R, with I the tanh current at the measured swing
    phase = np.arange(4096) * 2 * np.pi / 4096
    current = np.tanh(tanh_estimate["amplitude_vpd"] * np.cos(phase) / VS)
    harmonic = abs(np.sum(current * np.cos(3 * phase))) / abs(np.sum(current * np.cos(phase)))
    z3 = 1 / abs(1 / R + 1j * (8 / 3) * math.sqrt(C / L))
    assert tanh_estimate["v3_over_v1"] == pytest.approx(harmonic * z3 / R, rel=0.1)


def test_modulated_noise_of_a_known_isf():
    phases = np.arange(32) * 2 * np.pi / 32
    h = np.sin(phases) / 1e-13
    white = np.full(32, 1e-23)
    expected = 10 * math.log10(0.5 * 1e26 * 1e-23 / (2 * (2 * math.pi * 1e6) ** 2))
    assert pn.modulated_dbc(h, white, white) == pytest.approx(expected, abs=1e-6)
    # a 100 times larger low-frequency density acts only through the mean of h, here zero
    assert pn.modulated_dbc(h, white, 100 * white) == pytest.approx(expected, abs=1e-6)
    # with an offset in h it shows, and doubling the density adds 3 dB
    offset = h + 5e12
    plain = pn.modulated_dbc(offset, white, white)
    assert pn.modulated_dbc(offset, white, 100 * white) > plain + 3
    assert pn.modulated_dbc(offset, 2 * white, 2 * white) == pytest.approx(plain + 3.0103, abs=1e-3)


def test_fm_noise_of_one_kilohm_on_vtune():
    # 4 GHz/V with 1 kOhm at 300 K: about -99 dBc/Hz at 1 MHz
    density = 4 * pn.BOLTZMANN * 300 * 1e3
    assert pn.fm_dbc(4e9, density) == pytest.approx(-98.8, abs=0.1)
    assert pn.fm_dbc(8e9, density) == pytest.approx(-98.8 + 6.02, abs=0.1)


def test_total_adds_powers():
    assert pn.total_dbc([-100.0, -100.0]) == pytest.approx(-96.99, abs=0.01)
    assert pn.total_dbc([-100.0, -math.inf]) == pytest.approx(-100.0)


def test_isf_reads_advance_and_delay():
    period = 1.0
    crossings = np.arange(0, 40) * period
    # a step of +0.1 period after t = 10.3 advances every later crossing
    advanced = np.where(crossings > 10.3, crossings - 0.1, crossings)
    phases, per_charge = pn.isf_from_crossings(advanced, [10.3], 2.0, period)
    assert phases[0] == pytest.approx(2 * np.pi * 0.3)
    assert per_charge[0] == pytest.approx(2 * np.pi * 0.1 / 2.0)
    delayed = np.where(crossings > 10.3, crossings + 0.1, crossings)
    assert pn.isf_from_crossings(delayed, [10.3], 2.0, period)[1][0] == pytest.approx(-2 * np.pi * 0.1 / 2.0)


@pytest.mark.parametrize("h, white, low", [
    (np.ones(8), np.ones(7), np.ones(8)),
    (np.ones(8), -np.ones(8), np.ones(8)),
    (np.ones(2), np.ones(2), np.ones(2)),
])
def test_garbled_parts_fail(h, white, low):
    with pytest.raises(pn.EstimateError):
        pn.modulated_dbc(h, white, low)


def test_missing_crossings_fail():
    with pytest.raises(pn.EstimateError):
        pn.isf_from_crossings([0.0, 1.0, 2.0], [1.5], 1e-15, 1.0)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.delenv(name, raising=False)
    assert pn.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.values("vtune = 0.6\nwhite = abc\n", ["vtune", "white"])
    (tmp_path / "bad.dat").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "bad.dat", 1)


class PushedTanhOscillator(TanhOscillator):
    """The tanh oscillator with a tank capacitance set by IREF and a resistive tail current.

    C = C0 (1 + IREF / 1 mA) gives df/dIREF = -f / 2 / (1 mA + IREF) near the
    bias, and the tail, two resistors from the drains to -1 V, gives a
    relative current noise density of 2 kT Rt.
    """

    iref = 100e-6
    tail = True
    tail_resistance = 2e3

    def circuit(self, vtune, iref=None):
        iref = self.iref if iref is None else iref
        capacitance = C * (1 + iref / 1e-3)
        return (f".param l={L} c={capacitance} r={R} g={G} vs={VS}\n.include {CASES / 'pn_tanh_tank.sp'}\n"
                ".options method=gear reltol=1e-4\n")

    def frozen(self, bias, vtune):
        rt = self.tail_resistance
        return super().frozen(bias, vtune) + (
            f"Rtail_p P TAIL {rt}\nRtail_n N TAIL {rt}\nVtail TAIL 0 -1\n")


def test_tail_noise_through_known_pushing(tmp_path):
    oscillator = PushedTanhOscillator(tmp_path)
    push = pn.pushing(oscillator, tmp_path, 0.6)
    f = pn.oscillation(oscillator, tmp_path, "carrier", 0.6)
    assert push == pytest.approx(-f / 2 / (1e-3 + oscillator.iref), rel=0.05)

    figures = pn.estimate(oscillator, tmp_path, vtune=0.6)
    relative_density = 2 * pn.BOLTZMANN * 300.15 * oscillator.tail_resistance
    expected = pn.fm_dbc(push * oscillator.iref, relative_density)
    assert figures["pn_tail_dbc"] == pytest.approx(expected, abs=0.5)
    assert figures["pushing_ghz_per_ma"] == pytest.approx(push / 1e12, rel=1e-6)


class CyclingTailOscillator(PushedTanhOscillator):
    """The pushed tanh oscillator with a tail whose noise and current follow the swing.

    At a bias point with x = V(P, N) / 0.3 V the tail sinks 2 mA (1 + x^2) and
    makes a noise of amplitude 100 pA/sqrt(Hz) (1 + 3 x^2), from two resistors
    that carry no DC current. Every bias point it is asked for is kept.
    """

    def __init__(self, folder):
        super().__init__(folder)
        self.biases = []

    @staticmethod
    def swing(bias):
        return ((bias["p"] - bias["n"]) / 0.3) ** 2

    @classmethod
    def current(cls, bias):
        return 2e-3 * (1 + cls.swing(bias))

    @classmethod
    def amplitude(cls, bias):
        return 100e-12 * (1 + 3 * cls.swing(bias))

    def frozen(self, bias, vtune):
        self.biases.append(dict(bias))
        current = self.current(bias)
        resistance = 8 * pn.BOLTZMANN * 300.15 / self.amplitude(bias) ** 2
        return TanhOscillator.frozen(self, bias, vtune) + (
            f"Itail_p P 0 {current / 2}\nItail_n N 0 {current / 2}\n"
            f"Rnoise_p P QUIET_P {resistance}\nVquiet_p QUIET_P 0 dc {bias['p']:.6f}\n"
            f"Rnoise_n N QUIET_N {resistance}\nVquiet_n QUIET_N 0 dc {bias['n']:.6f}\n")


def test_tail_noise_is_a_cycle_mean(tmp_path):
    oscillator = CyclingTailOscillator(tmp_path)
    figures = pn.estimate(oscillator, tmp_path, vtune=0.6)
    assert len(oscillator.biases) == pn.BIAS_POINTS
    amplitudes = np.array([oscillator.amplitude(bias) for bias in oscillator.biases])
    currents = np.array([oscillator.current(bias) for bias in oscillator.biases])
    assert figures["tail_ma"] == pytest.approx(1e3 * currents.mean(), rel=1e-3)
    assert figures["tail_noise_pa"] == pytest.approx(1e12 * amplitudes.mean(), rel=1e-3)

    gain = figures["pushing_ghz_per_ma"] * 1e12 * oscillator.iref
    expected = pn.fm_dbc(gain, (amplitudes.mean() / currents.mean()) ** 2)
    assert figures["pn_tail_dbc"] == pytest.approx(expected, abs=0.05)
    # the swing must be large enough that the first bias point alone, or an rms, reads apart
    first_only = pn.fm_dbc(gain, (amplitudes[0] / currents[0]) ** 2)
    rms = pn.fm_dbc(gain, np.mean(amplitudes ** 2) / currents.mean() ** 2)
    assert abs(first_only - expected) > 3
    assert abs(rms - expected) > 0.3


def test_tail_density_of_known_points():
    # amplitudes 1 and 3 pA/sqrt(Hz) at 1 and 3 mA: a mean of 2 over 2, so 1e-18 /Hz
    common = np.array([1e-24, 9e-24, 1e-24, 9e-24])
    current = np.array([1e-3, 3e-3, 1e-3, 3e-3])
    assert pn.tail_relative_density(common, current) == pytest.approx(1e-18, rel=1e-9)
    assert pn.tail_relative_density(4 * common, current) == pytest.approx(4e-18, rel=1e-9)
    assert pn.tail_relative_density(common, 2 * current) == pytest.approx(0.25e-18, rel=1e-9)
    assert pn.tail_relative_density(common[::-1], current) == pytest.approx(1e-18, rel=1e-9)


@pytest.mark.parametrize("common, current", [
    (np.ones(16), np.ones(15)),
    (np.ones(3), np.ones(3)),
    (-np.ones(16), np.ones(16)),
    (np.full(16, np.nan), np.ones(16)),
    (np.ones(16), np.zeros(16)),
    (np.ones(16), -np.ones(16)),
])
def test_garbled_tail_fails(common, current):
    with pytest.raises(pn.EstimateError):
        pn.tail_relative_density(common, current)


class UnforcedOscillator(TanhOscillator):
    """A frozen core that lost the source at its minus drain."""

    def frozen(self, bias, vtune):
        return super().frozen(bias, vtune).replace(f"Vforce_D_N N 0 dc {bias['n']:.6f}", "Rloose N 0 1k")


def test_frozen_core_without_its_sources_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        pn.frozen_noise(UnforcedOscillator(tmp_path), tmp_path, [{"p": 0.1, "n": -0.1}], 0.6, 20e9)


def test_resonance_conductance_picks_the_nearest_upward_zero():
    frequency = np.linspace(10e9, 80e9, 701)
    # two parallel resonances, 2 mS at 23 GHz and 5 mS at 60 GHz
    susceptance = np.where(frequency < 40e9, frequency - 23e9, frequency - 60e9)
    conductance = np.where(frequency < 40e9, 2e-3, 5e-3)
    assert pn.resonance_conductance(frequency, conductance, susceptance, 22e9) == pytest.approx(2e-3)
    assert pn.resonance_conductance(frequency, conductance, susceptance, 65e9) == pytest.approx(5e-3)
    with pytest.raises(pn.EstimateError):
        pn.resonance_conductance(frequency, conductance, -np.abs(susceptance) - 1, 23e9)


def test_parts_at_the_close_offset():
    # a steady h of 1e13 rad/C with a flicker density of 1e-22 A^2/Hz at 1 MHz:
    # h^2 S / (2 w^2) at 1 MHz, ten times the density and w/10 at 100 kHz
    h = np.full(8, 1e13)
    white = np.full(8, 1e-24)
    flicker = np.full(8, 1e-22)
    far = pn.parts_at(1e6, h, white, flicker, 1e-24, 5e9, 8e-19, 1e9, 1e-16)
    close = pn.parts_at(1e5, h, white, 10 * flicker, 1e-24, 5e9, 8e-19, 1e9, 1e-15)
    expected = 10 * math.log10(1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert far[1] == pytest.approx(expected, abs=1e-6)
    assert close[1] - far[1] == pytest.approx(30, abs=1e-6)
    assert close[0] - far[0] == pytest.approx(20, abs=1e-6)
    assert close[2] - far[2] == pytest.approx(20, abs=1e-6)
    assert close[3] - far[3] == pytest.approx(30, abs=1e-6)
    assert far[3] == pytest.approx(pn.fm_dbc(1e9, 1e-16), abs=1e-9)
    assert pn.parts_at(1e5, h, white, flicker, 1e-24, 5e9, 8e-19, 1e9, None)[3] == -math.inf
    with pytest.raises(pn.EstimateError):
        pn.parts_at(1e5, h, white, -flicker, 1e-24, 5e9, 8e-19, 1e9, 1e-15)


def test_oscillator_defines_every_block_of_the_top_level(tmp_path):
    """crav.sp's instances of our own blocks all have a .subckt in the deck (the core comes from signoff)."""
    corner = pn.Corner("header.spice", "cells.spice", 1.2, 2.5, 27.0, tmp_path)
    includes = pn.CravOscillator(corner).includes
    defined = {"crav_core"}
    for line in includes.splitlines():
        path = Path(line.split()[1])
        if path.name.endswith(".sp"):
            defined |= {l.split()[1].lower() for l in path.read_text().splitlines() if l.lower().startswith(".subckt")}
    top = (spice.ROOT / "spice" / "crav.sp").read_text().splitlines()
    used = {l.split()[-1].lower() for l in top if l[:1] in ("X", "x") and "=" not in l}
    assert used and used <= defined, sorted(used - defined)

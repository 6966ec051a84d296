"""Phase-noise estimate at 1 MHz and 100 kHz offset from the impulse sensitivity, device noise at sampled bias and tank loss.

ngspice has no periodic noise analysis, so the figure is an estimate. The
impulse sensitivity h(phi) = dphi/dq comes from charge injected across the
tank at 32 phases of one transient. Device noise is the short-circuit noise
current of the core, frozen at bias points sampled over one cycle. The tank's
loss comes from .ac. The VTUNE source resistance and the tail current add
frequency noise through the tuning gain and the pushing.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crav import spice, wave

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
CLOSE_OFFSET_HZ = 1e5
PHASES = 32
BIAS_POINTS = 16
SPACING_CYCLES = 12
SEARCH_STEPS = 6
TARGET_HZ = 23e9
FUNDAMENTAL_HZ = (15e9, 35e9)


class EstimateError(RuntimeError):
    pass


# closed-form parts

def isf_from_crossings(crossings, injections, charge, period):
    """Phase of each injection and the phase step per charge that it caused.

    Crossings are rising zero crossings of the tank voltage. For each
    injection the unperturbed phase is a line fitted to the crossings of
    the cycles before it, and the step is read on the cycles that follow once
    the amplitude has settled.
    """
    crossings = np.asarray(crossings, dtype=float)
    if charge == 0 or period <= 0:
        raise EstimateError("charge and period must be non-zero")
    phases, steps = [], []
    for time in injections:
        before = crossings[(crossings > time - 4.5 * period) & (crossings < time - 0.2 * period)]
        after = crossings[(crossings > time + 7 * period) & (crossings < time + 11.5 * period)]
        if before.size < 3 or after.size < 3:
            raise EstimateError(f"too few crossings around the injection at {time:.4g} s")
        slope, offset = np.polyfit(np.arange(before.size), before, 1)
        last = before[-1]
        phases.append(2 * np.pi * ((time - last) / slope % 1.0))
        index = np.round((after - offset) / slope)
        expected = offset + slope * index
        steps.append(2 * np.pi * np.mean(expected - after) / slope)
    return np.array(phases), np.array(steps) / charge


def uniform(phases, values, points=PHASES):
    """Values resampled on an even phase grid, periodic in 2 pi."""
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * np.pi / points
    return grid, np.interp(grid, phases[order], values[order], period=2 * np.pi)


def modulated_dbc(sensitivity, white, low, offset=OFFSET_HZ):
    """Phase noise, in dBc/Hz, of a cyclostationary current noise.

    sensitivity is h(phi) in rad/C on an even grid, white and low the
    single-sided current densities (A^2/Hz) on the same grid near the carrier
    and at the offset. The mean of h sqrt(S) takes the low-frequency density,
    the rest of h^2 S the white one.
    """
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    low = np.asarray(low, dtype=float)
    if h.shape != white.shape or h.shape != low.shape or h.size < 4:
        raise EstimateError("sensitivity and densities need equal grids of four or more points")
    if np.any(white < 0) or np.any(low < 0):
        raise EstimateError("a noise density is negative")
    omega = 2 * np.pi * offset
    total = (np.mean(h * h * white) - np.mean(h * np.sqrt(white)) ** 2
             + np.mean(h * np.sqrt(low)) ** 2)
    return to_dbc(total / (2 * omega ** 2))


def fm_dbc(gain_hz_per_unit, density, offset=OFFSET_HZ):
    """Phase noise of a frequency modulation by a noise of single-sided density (unit^2/Hz)."""
    if density < 0:
        raise EstimateError("a noise density is negative")
    return to_dbc(gain_hz_per_unit ** 2 * density / (2 * offset ** 2))


def parts_at(offset, h, white, low, tank_density, gain, vtune_density, push_gain, tail_density):
    """Tank, device, VTUNE and tail parts in dBc/Hz at one offset.

    low and tail_density are the densities at that offset, so flicker shows;
    the others are white. tail_density None leaves the tail out.
    """
    tank = modulated_dbc(h, np.full_like(h, tank_density), np.full_like(h, tank_density), offset)
    devices = modulated_dbc(h, white, low, offset)
    vtune = fm_dbc(gain, vtune_density, offset)
    tail = -math.inf if tail_density is None else fm_dbc(push_gain, tail_density, offset)
    return tank, devices, vtune, tail


def to_dbc(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def total_dbc(parts):
    return to_dbc(sum(10 ** (part / 10) for part in parts if part > -math.inf))


# the circuit

@dataclass
class Corner:
    header: str
    netlist: str
    vdd: float
    vcc: float
    temp: float
    folder: Path


class CravOscillator:
    """CRAV's oscillator with its buffer, the mixer-input model and the divider held off."""

    plus = "xdut.d_p"
    minus = "xdut.d_n"
    bias_nodes = ["xdut.d_p", "xdut.d_n", "xdut.s_p", "xdut.s_n", "xdut.t_p", "xdut.t_n"]
    iref = 1e-3
    vtune_range = (0.1, 1.1)
    vtune_resistance = 50.0
    tuned = True
    tail = True
    blocks = ["crav_tank", "crav_buffer", "crav_buffer_load", "crav_detector", "crav_latch", "crav_c2c", "crav_divider", "crav"]

    def __init__(self, corner):
        self.corner = corner
        # signoff gives the core (schematic or extracted); the other blocks come from spice/
        others = [spice.ROOT / "spice" / f"{block}.sp" for block in self.blocks]
        self.includes = "".join(f".include {path}\n" for path in [corner.header, corner.netlist, *others])

    def circuit(self, vtune, iref=None):
        iref = self.iref if iref is None else iref
        return f"""{self.includes}
Vdd VDD 0 {self.corner.vdd}
Vdvdd DVDD 0 {self.corner.vdd}
Vcc VCC 0 {self.corner.vcc}
Vtune VTUNE_SOURCE 0 {vtune}
Rtune VTUNE_SOURCE VTUNE {self.vtune_resistance}
Iref VDD IREF {iref}
Itest VCC ITEST 0
Vtest_en TEST_EN 0 0
Xdut VDD DVDD VCC 0 VTUNE IREF ITEST TEST_EN LO_P LO_N DIV_CLK AMP_OUT AMP_REF crav
Cclock DIV_CLK 0 5f
Camp_out AMP_OUT 0 3f
Ramp_out AMP_OUT 0 10meg
Camp_ref AMP_REF 0 3f
Ramp_ref AMP_REF 0 10meg
Cmixer_p LO_P MIXER_P 1p
Rmixer_p MIXER_P 0 1k
Cmixer_in_p MIXER_P 0 40f
Cmixer_n LO_N MIXER_N 1p
Rmixer_n MIXER_N 0 1k
Cmixer_in_n MIXER_N 0 40f
.temp {self.corner.temp}
.options method=gear reltol=1e-4 rshunt=1e12
"""

    def passive(self, vtune):
        """The whole circuit with IREF at zero, so the pair and buffer add only their capacitance and loss."""
        return self.circuit(vtune, iref=0.0)

    def frozen(self, bias, vtune):
        """The core alone with its tank pins held at one bias point (Vforce_D_P and Vforce_D_N at the drains)."""
        lines = [self.includes,
                 f"Vdd VDD 0 {self.corner.vdd}",
                 f"Vtune VTUNE 0 {vtune}",
                 f"Iref VDD IREF {self.iref}"]
        for node in self.bias_nodes:
            pin = node.split(".")[-1].upper()
            lines.append(f"Vforce_{pin} {pin} 0 dc {bias[node]:.6f}")
        # the buffer's leg goes to VDD, since its noise does not reach the drains
        lines += ["Xcore D_P D_N S_P S_N T_P T_N VTUNE IREF VDD VDD 0 crav_core",
                  f".temp {self.corner.temp}"]
        return "\n".join(lines) + "\n"


# simulations

def transient(oscillator, folder, name, vtune, stop, step, extra="", iref=None, save=None):
    nodes = save or [oscillator.plus, oscillator.minus]
    deck = f"""* {name}
{oscillator.circuit(vtune, iref)}
Ikick {oscillator.minus} {oscillator.plus} pwl(0 0 5p 1m 10p 0)
{extra}
.control
set num_threads=1
save {' '.join(f'v({node})' for node in nodes)}
tran {step} {stop} 0 {step}
wrdata {name}.dat {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""
    spice.run(deck, folder, name)
    columns = spice.read_table(Path(folder) / f"{name}.dat", len(nodes))
    return np.array(columns[0]), {node: np.array(column) for node, column in zip(nodes, columns[1:])}


def oscillation(oscillator, folder, name, vtune, iref=None, stop=3e-9):
    time, nodes = transient(oscillator, folder, name, vtune, stop, 0.5e-12, iref=iref)
    signal = nodes[oscillator.plus] - nodes[oscillator.minus]
    f = wave.frequency(time, signal, stop - 1e-9, stop)
    if not FUNDAMENTAL_HZ[0] <= f <= FUNDAMENTAL_HZ[1]:
        raise EstimateError(f"{name}: oscillation at {f / 1e9:.2f} GHz is off the fundamental")
    return f


def search_vtune(oscillator, folder, target=TARGET_HZ):
    """VTUNE for the target frequency by regula falsi, with a fixed number of steps."""
    low, high = oscillator.vtune_range
    bracket = [(low, oscillation(oscillator, folder, "search_low", low)),
               (high, oscillation(oscillator, folder, "search_high", high))]
    bracket.sort(key=lambda point: point[1])
    (v_below, f_below), (v_above, f_above) = bracket
    if not f_below <= target <= f_above:
        raise EstimateError(f"{target / 1e9:g} GHz lies outside {f_below / 1e9:.3f} to {f_above / 1e9:.3f} GHz")
    best = min(bracket, key=lambda point: abs(point[1] - target))
    for step in range(SEARCH_STEPS):
        vtune = v_below + (target - f_below) * (v_above - v_below) / (f_above - f_below)
        f = oscillation(oscillator, folder, f"search_{step}", vtune)
        if abs(f - target) < abs(best[1] - target):
            best = (vtune, f)
        if abs(f - target) < 1e-3 * target:
            break
        if f < target:
            v_below, f_below = vtune, f
        else:
            v_above, f_above = vtune, f
    if abs(best[1] - target) > 5e-3 * target:
        raise EstimateError(f"search ended at {best[1] / 1e9:.3f} GHz")
    return best


def tuning_gain(oscillator, folder, vtune, f):
    delta = 0.05 if vtune + 0.05 <= oscillator.vtune_range[1] else -0.05
    f_other = oscillation(oscillator, folder, "gain", vtune + delta)
    return (f_other - f) / delta


def pushing(oscillator, folder, vtune):
    """df/dIREF from two runs at IREF 5% either side."""
    f_up = oscillation(oscillator, folder, "push_up", vtune, iref=1.05 * oscillator.iref)
    f_down = oscillation(oscillator, folder, "push_down", vtune, iref=0.95 * oscillator.iref)
    return (f_up - f_down) / (0.1 * oscillator.iref)


def injection_run(oscillator, folder, vtune, f, charge, settle=2.5e-9, width=2e-12):
    period = 1 / f
    times = [settle + k * SPACING_CYCLES * period + k * period / PHASES for k in range(PHASES)]
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    source = f"Iinject {oscillator.minus} {oscillator.plus} pwl({' '.join(points)})"
    stop = times[-1] + (SPACING_CYCLES + 1) * period
    time, nodes = transient(oscillator, folder, "inject", vtune, stop, 0.25e-12, extra=source,
                            save=oscillator.bias_nodes)
    return time, nodes, np.array(times), period


def bias_samples(time, nodes, start, period, names, points=BIAS_POINTS):
    """Node voltages at evenly spaced phases of the cycle that starts at start."""
    samples = []
    for k in range(points):
        at = start + k * period / points
        samples.append({name: float(np.interp(at, time, nodes[name])) for name in names})
    return samples


def frozen_noise(oscillator, folder, samples, vtune, f):
    """Differential and common-mode noise current, and the tail current, of the core at each bias point."""
    # (name, output node, frequency): each .noise run leaves its own plot noiseN
    runs = [("low", "DIFF", OFFSET_HZ), ("white", "DIFF", f), ("common", "COMMON", OFFSET_HZ),
            ("low_close", "DIFF", CLOSE_OFFSET_HZ), ("common_close", "COMMON", CLOSE_OFFSET_HZ)]
    noise = "".join(
        f"noise v({node}) Vnoise_reference lin 1 {hz} {hz}\n"
        f"setplot noise{k}\nlet {name} = onoise_spectrum^2\nprint {name}\n"
        for k, (name, node, hz) in enumerate(runs, 1))
    results = {name: [] for name in ["current"] + [run[0] for run in runs]}
    for k, bias in enumerate(samples):
        deck = f"""* frozen core {k}
{oscillator.frozen(bias, vtune)}
Hdiff_p DIFF MID Vforce_D_P 0.5
Hdiff_n MID 0 Vforce_D_N -0.5
Hcommon_p COMMON CMID Vforce_D_P 1
Hcommon_n CMID 0 Vforce_D_N 1
Vnoise_reference REFERENCE 0 dc 0 ac 1
Rnoise_reference REFERENCE 0 1
.control
set num_threads=1
op
let current = -(i(Vforce_D_P) + i(Vforce_D_N))
print current
{noise}.endc
.end
"""
        found = spice.values(spice.run(deck, folder, f"frozen_{k}"), list(results))
        for name in results:
            results[name].append(found[name])
    return results


def tail_relative_density(common, current):
    """Relative noise density of the tail current at the offset, 1/Hz.

    common holds the tail's noise density (A^2/Hz) and current its current at
    each bias point of one cycle. The slow part of a modulated noise has the
    cycle mean of its amplitude, so the estimate takes the mean of sqrt(common)
    over the mean current.
    """
    common = np.asarray(common, dtype=float)
    current = np.asarray(current, dtype=float)
    if common.shape != current.shape or common.ndim != 1 or common.size < 4:
        raise EstimateError("tail noise and current need equal lists of four or more bias points")
    if not (np.all(np.isfinite(common)) and np.all(np.isfinite(current))):
        raise EstimateError("a tail noise or current is not finite")
    if np.any(common < 0):
        raise EstimateError("a tail noise density is negative")
    mean_current = float(np.mean(current))
    if mean_current <= 0:
        raise EstimateError(f"mean tail current {mean_current:g} A is not positive")
    return float(np.mean(np.sqrt(common))) ** 2 / mean_current ** 2


def tank_conductance(oscillator, folder, vtune, f):
    """Loss conductance across the drains at the resonance near f, with the active devices off."""
    deck = f"""* tank admittance
{oscillator.passive(vtune)}
Iac {oscillator.minus} {oscillator.plus} dc 0 ac 1
.control
set num_threads=1
ac lin 401 {0.8 * f} {1.2 * f}
let y = 1 / (v({oscillator.plus}) - v({oscillator.minus}))
let g = real(y)
let b = imag(y)
wrdata tank_admittance g b
.endc
.end
"""
    spice.run(deck, folder, "tank")
    frequency, conductance, susceptance = spice.read_table(Path(folder) / "tank_admittance", 2)
    return resonance_conductance(frequency, conductance, susceptance, f)


def resonance_conductance(frequency, conductance, susceptance, near):
    """Re(Y) where Im(Y) rises through zero, at the crossing nearest to near."""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    index = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if index.size == 0:
        raise EstimateError("the tank admittance has no resonance in the sweep")
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    crossings = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    pick = int(np.argmin(np.abs(crossings - near)))
    return float(np.interp(crossings[pick], frequency, conductance))


def estimate(oscillator, folder, vtune=None, charge=2e-15):
    folder = Path(folder)
    if vtune is None:
        vtune, f = search_vtune(oscillator, folder)
    else:
        f = oscillation(oscillator, folder, "carrier", vtune)
    gain = tuning_gain(oscillator, folder, vtune, f) if oscillator.tuned else 0.0
    push = pushing(oscillator, folder, vtune) if oscillator.tail else 0.0

    time, nodes, injections, period = injection_run(oscillator, folder, vtune, f, charge)
    signal = nodes[oscillator.plus] - nodes[oscillator.minus]
    crossings = wave.rising_crossings(time, signal)
    phases, steps = isf_from_crossings(crossings, injections, charge, period)
    grid, h = uniform(phases, steps)

    first = crossings[(crossings > injections[0] - 3 * period) & (crossings < injections[0] - period)]
    if first.size == 0:
        raise EstimateError("no cycle before the first injection")
    samples = bias_samples(time, nodes, first[0], period, oscillator.bias_nodes)
    noise = frozen_noise(oscillator, folder, samples, vtune, f)
    bias_grid = np.arange(BIAS_POINTS) * 2 * np.pi / BIAS_POINTS
    white = np.interp(grid, bias_grid, noise["white"], period=2 * np.pi)
    low = np.interp(grid, bias_grid, noise["low"], period=2 * np.pi)
    low_close = np.interp(grid, bias_grid, noise["low_close"], period=2 * np.pi)

    conductance = tank_conductance(oscillator, folder, vtune, f)
    if conductance <= 0:
        raise EstimateError(f"tank loss conductance {conductance:g} S is not positive")
    temperature = oscillator.corner.temp + 273.15
    tank_density = 4 * BOLTZMANN * temperature * conductance
    vtune_density = 4 * BOLTZMANN * temperature * oscillator.vtune_resistance
    tail_density = tail_close = None
    if oscillator.tail:
        tail_density = tail_relative_density(noise["common"], noise["current"])
        tail_close = tail_relative_density(noise["common_close"], noise["current"])
    tank, devices, vtune_part, tail = parts_at(OFFSET_HZ, h, white, low, tank_density, gain, vtune_density,
                                               push * oscillator.iref, tail_density)
    close = parts_at(CLOSE_OFFSET_HZ, h, white, low_close, tank_density, gain, vtune_density,
                     push * oscillator.iref, tail_close)
    tail_current = float(np.mean(noise["current"]))
    tail_noise = float(np.mean(np.sqrt(np.abs(noise["common"]))))
    amplitude = wave.amplitude(time, signal, injections[0] - 3 * period, injections[0] - period)
    third = wave.harmonic_ratio(time, signal, injections[0] - 3 * period, 1 / period)
    return {
        "pn_1mhz_dbc": total_dbc([tank, devices, vtune_part, tail]),
        "pn_tank_dbc": tank,
        "pn_devices_dbc": devices,
        "pn_vtune_dbc": vtune_part,
        "pn_tail_dbc": tail,
        "pn_100khz_dbc": total_dbc(close),
        "pn_devices_100khz_dbc": close[1],
        "pn_tail_100khz_dbc": close[3],
        "vtune_v": vtune,
        "f_ghz": f / 1e9,
        "kvco_ghz_per_v": gain / 1e9,
        "pushing_ghz_per_ma": push / 1e9 / 1e3,
        "tail_ma": tail_current * 1e3,
        "tail_noise_pa": tail_noise * 1e12,
        "tank_rp_ohm": 1 / conductance,
        "amplitude_vpd": amplitude,
        "v3_over_v1": third,
        "isf_rms_v_per_fc": float(np.sqrt(np.mean(h * h))) * 1e-15,
    }


def corner_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise EstimateError(f"not set: {', '.join(missing)} (run through signoff sim or make pn)")
    return Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                  float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crav.pn")
    parser.add_argument("--vtune", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        vtune = args.vtune
        if vtune is None and os.environ.get("SIGNOFF_VTUNE"):
            vtune = float(os.environ["SIGNOFF_VTUNE"])
        figures = estimate(CravOscillator(corner), corner.folder / "pn", vtune)
        broken = [name for name, value in figures.items() if not math.isfinite(value)]
        if broken:
            raise EstimateError(f"not a finite figure: {', '.join(broken)}")
    except (EstimateError, spice.SimulationError, wave.WaveformError, ValueError) as error:
        print(f"crav.pn: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

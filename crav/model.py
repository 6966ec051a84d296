"""Verilog-A model of the oscillator, fitted to block runs at its knots and checked against block runs between them."""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, fields
from pathlib import Path

import numpy as np

from crav import pn, spice, wave

KNOTS = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
BETWEEN = (0.2, 0.4, 0.6, 0.8, 1.0)
SOURCE = spice.ROOT / "model" / "crav_vco.va"
# The LO is within 0.2% of its final swing by 2 ns at each corner with VTUNE
# 0.1, 0.7 and 1.1 V (core runs of the sign-off run at cc3fc22), so 0.5 ns
# after that, eleven cycles, is measured.
STOP = 2.5e-9
STEP = 0.5e-12
SETTLED = 2e-9
LEAST_SWING = 0.1
BLOCK_WORKERS = 2
SAVED = ["v(lo_p)", "v(lo_n)", "v(mixer_p)", "v(mixer_n)", "i(vdd)"]


class ModelError(RuntimeError):
    pass


@dataclass
class Point:
    """One operating point, from the transistors or from the model."""

    vtune: float      # V
    f: float          # Hz
    amplitude: float  # differential LO peak at LO_P, LO_N (V)
    lo_vppd: float    # differential peak-to-peak at the mixer-input model (V)
    supply: float     # mean current from VDD (A)


# measurements

def measure(vtune, time, lo, mixer, supply_current, start=SETTLED, stop=STOP):
    """Frequency, LO peak and supply current of one run, over whole cycles between start and stop.

    lo is LO_P - LO_N, mixer the same difference at the mixer-input model,
    and supply_current the current of the VDD source (negative when it
    delivers power).
    """
    time = np.asarray(time, dtype=float)
    lo = np.asarray(lo, dtype=float)
    swing = 2 * wave.amplitude(time, lo, start, stop)
    if swing < LEAST_SWING:
        raise ModelError(f"VTUNE {vtune:g} V: no oscillation (LO swing {swing:.3g} Vppd)")
    f = wave.frequency(time, lo, start, stop)
    if not pn.FUNDAMENTAL_HZ[0] <= f <= pn.FUNDAMENTAL_HZ[1]:
        raise ModelError(f"VTUNE {vtune:g} V: oscillation at {f / 1e9:.2f} GHz is off the fundamental")
    crossings = wave.rising_crossings(time, lo)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    current = -window_mean(time, supply_current, crossings[0], crossings[-1])
    return Point(vtune, f, swing / 2, 2 * wave.amplitude(time, mixer, start, stop), current)


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform between start and stop, trapezoidal."""
    time, values = wave._arrays(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def worst_error(core, model):
    """Largest |f_model - f_core| / f_core in percent, over the VTUNE points of core."""
    by_vtune = {round(point.vtune, 6): point for point in model}
    if not core:
        raise ModelError("no points to compare")
    worst = 0.0
    for point in core:
        other = by_vtune.get(round(point.vtune, 6))
        if other is None:
            raise ModelError(f"the model has no run at VTUNE {point.vtune:g} V")
        if not (point.f > 0 and math.isfinite(other.f)):
            raise ModelError(f"VTUNE {point.vtune:g} V: frequency {point.f:g} or {other.f:g} Hz is not usable")
        worst = max(worst, abs(other.f - point.f) / point.f * 100)
    return worst


# the knot table

def write_knots(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow([field.name for field in fields(Point)])
        for point in points:
            writer.writerow([f"{value:.9g}" for value in astuple(point)])


def read_knots(path):
    """The knot table that a model bench wrote; anything short, unordered or garbled is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing knot table {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    names = [field.name for field in fields(Point)]
    if not rows or rows[0] != names:
        raise ModelError(f"{path}: the header is not {','.join(names)}")
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number row") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: expected {len(names)} finite numbers")
        points.append(Point(*values))
    if len(points) != len(KNOTS):
        raise ModelError(f"{path}: {len(points)} knots, the model takes {len(KNOTS)}")
    if any(later.vtune <= earlier.vtune for earlier, later in zip(points, points[1:])):
        raise ModelError(f"{path}: VTUNE must rise from knot to knot")
    if any(point.f <= 0 or point.amplitude < 0 or point.supply < 0 for point in points):
        raise ModelError(f"{path}: a frequency, amplitude or current is out of range")
    return points


# the model

def build(folder):
    """Compiles the model with OpenVAF into folder and returns the OSDI file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "crav_vco.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {SOURCE} (see {folder / 'openvaf.log'})")
    return target


def model_card(knots, lo_on=True):
    """The .model line of crav_vco with the knots as its parameters."""
    if len(knots) != len(KNOTS):
        raise ModelError(f"{len(knots)} knots, the model takes {len(KNOTS)}")
    values = []
    for index, point in enumerate(knots, 1):
        values += [f"vtune{index}={point.vtune:.9g}", f"freq{index}={point.f:.9g}",
                   f"amplitude{index}={point.amplitude:.9g}", f"current{index}={point.supply:.9g}"]
    lines = [".model crav_vco_model crav_vco lo_on=" + ("1" if lo_on else "0")]
    lines += ["+ " + " ".join(values[start:start + 4]) for start in range(0, len(values), 4)]
    return "\n".join(lines) + "\n"


def model_circuit(card, vdd, vtune):
    """The model in the place of the whole circuit, with the same VTUNE source and mixer-input model."""
    return f"""{card}
Vdd VDD 0 {vdd}
Vtune VTUNE_SOURCE 0 {vtune}
Rtune VTUNE_SOURCE VTUNE 50
Nvco VDD 0 VTUNE LO_P LO_N DIV_CLK crav_vco_model
Cclock DIV_CLK 0 5f
Cmixer_p LO_P MIXER_P 1p
Rmixer_p MIXER_P 0 1k
Cmixer_in_p MIXER_P 0 40f
Cmixer_n LO_N MIXER_N 1p
Rmixer_n MIXER_N 0 1k
Cmixer_in_n MIXER_N 0 40f
.options method=gear reltol=1e-4
"""


# runs

def transient(circuit, folder, name, vtune, models=(), start=SETTLED, stop=STOP):
    deck = f"""* {name}: VTUNE {vtune:g} V
{circuit}
.control
set num_threads=1
save {' '.join(SAVED)}
tran {STEP} {stop} 0 {STEP}
wrdata {name}.dat {' '.join(SAVED)}
.endc
.end
"""
    spice.run(deck, folder, name, models=models)
    time, lo_p, lo_n, mixer_p, mixer_n, current = spice.read_table(Path(folder) / f"{name}.dat", len(SAVED))
    lo = np.array(lo_p) - np.array(lo_n)
    mixer = np.array(mixer_p) - np.array(mixer_n)
    return measure(vtune, time, lo, mixer, current, start, stop)


def block_run(oscillator, folder, vtune):
    """Core, tank, buffer, mixer-input model and the divider held off, kicked at t = 0 with 5 fC."""
    circuit = (oscillator.circuit(vtune)
               + f"Ikick {oscillator.minus} {oscillator.plus} pwl(0 0 5p 1m 10p 0)\n")
    return transient(circuit, folder, f"core_{vtune:.3f}", vtune)


def model_run(card, osdi, vdd, folder, vtune, start=SETTLED, stop=STOP):
    return transient(model_circuit(card, vdd, vtune), folder, f"model_{vtune:.3f}", vtune,
                     models=[osdi], start=start, stop=stop)


def describe(label, point):
    return (f"{label} at VTUNE {point.vtune:.3f} V: {point.f / 1e9:.4f} GHz, LO peak {point.amplitude:.4f} V, "
            f"{point.lo_vppd:.4f} Vppd at the mixer, {point.supply * 1e3:.3f} mA")


def write_corner(path, name, corner):
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows([["corner", "vdd", "temp"], [name, corner.vdd, corner.temp]])


def read_corner(path):
    """Name, VDD and temperature of the corner that a model bench ran at."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing corner file {path}")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    try:
        if rows[0] != ["corner", "vdd", "temp"] or len(rows) != 2 or not rows[1][0]:
            raise ValueError
        return rows[1][0], float(rows[1][1]), float(rows[1][2])
    except (IndexError, ValueError):
        raise ModelError(f"{path}: not a corner file") from None


def compare(corner, folder, name=""):
    oscillator = pn.CravOscillator(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_corner(folder / "corner.csv", name or "unnamed", corner)
    # The eleven block runs are independent, and two at a time halve the
    # command's wall time; each ngspice keeps one thread.
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        runs = list(pool.map(lambda vtune: block_run(oscillator, folder, vtune), KNOTS + BETWEEN))
    knots, core = runs[:len(KNOTS)], runs[len(KNOTS):]
    write_knots(folder / "knots.csv", knots)

    osdi = build(folder)
    card = model_card(knots)
    (folder / "crav_vco_model.inc").write_text(card)
    model = [model_run(card, osdi, corner.vdd, folder, vtune) for vtune in (KNOTS[0], *BETWEEN, KNOTS[-1])]

    for point in sorted(knots + core, key=lambda point: point.vtune):
        print(describe("core", point))
    for point in model:
        print(describe("model", point))
    return bench_figures(knots, core, model)


def bench_figures(knots, core, model):
    """The bench's figures from the block runs at and between the knots and the model's runs."""
    ends = [point.f for point in model if point.vtune in (KNOTS[0], KNOTS[-1])]
    if len(ends) != 2:
        raise ModelError("the model needs one run at each end of the tuning range")
    return {
        "f_error_pct": worst_error(core, model),
        "knot_error_pct": worst_error([knots[0], knots[-1]], model),
        "f_min_ghz": min(ends) / 1e9,
        "f_max_ghz": max(ends) / 1e9,
        "lo_vppd": min(point.lo_vppd for point in model),
        "supply_ma": max(point.supply for point in model) * 1e3,
    }


def main(argv=None):
    argparse.ArgumentParser(prog="crav.model").parse_args(argv)
    try:
        corner = pn.corner_from_environment()
        figures = compare(corner, corner.folder / "model", os.environ.get("SIGNOFF_CORNER", ""))
        broken = [name for name, value in figures.items() if not math.isfinite(value)]
        if broken:
            raise ModelError(f"not a finite figure: {', '.join(broken)}")
    except (ModelError, pn.EstimateError, spice.SimulationError, wave.WaveformError, ValueError) as error:
        print(f"crav.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

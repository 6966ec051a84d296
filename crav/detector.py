"""Transfer of the LO amplitude detector, AMP_OUT - AMP_REF against LO Vppd, and its inversion."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from scipy.optimize import brentq
from scipy.special import i0e

# Boltzmann constant over the electron charge, V/K
K_OVER_Q = 8.617333262e-5
KELVIN = 273.15

# HBT ideality, held
IDEALITY = 1.0

# Fitted once at tt and never per corner. The replica's offset shows alone
# without the core's common mode in the drive (detector_char at 5255d1d), and
# the swing factor with the middle of the oscillator's common mode in the
# drive (detector_char at tt, benches/detector_char.sp cm2_ratio 0.345).
SINK_RATIO = 1.6092
SWING_FACTOR = 1.1275

VPPD_MAX = 4.0


class TransferError(ValueError):
    pass


def thermal_voltage(temp_c):
    temp_c = float(temp_c)
    if not math.isfinite(temp_c) or temp_c < -KELVIN:
        raise TransferError(f"temperature {temp_c} C is not physical")
    return K_OVER_Q * (temp_c + KELVIN)


def reading(vppd, temp_c, ideality=IDEALITY, factor=SWING_FACTOR, ratio=SINK_RATIO):
    """AMP_OUT - AMP_REF in volts for an LO of vppd at temp_c."""
    vppd = float(vppd)
    if not math.isfinite(vppd) or vppd < 0:
        raise TransferError(f"LO swing {vppd} Vppd is not a swing")
    scale = ideality * thermal_voltage(temp_c)
    argument = factor * vppd / 4 / scale
    # ln I0(x) = ln(i0e(x)) + x keeps large arguments finite
    return scale * (math.log(i0e(argument)) + argument) + scale * math.log(ratio)


def floor(temp_c, ideality=IDEALITY, ratio=SINK_RATIO):
    """Reading of a dead LO."""
    return ideality * thermal_voltage(temp_c) * math.log(ratio)


def vppd(amp_v, temp_c, **constants):
    """LO Vppd from AMP_OUT - AMP_REF at temp_c; a reading at or under a dead LO's gives 0."""
    amp_v = float(amp_v)
    if not math.isfinite(amp_v):
        raise TransferError(f"reading {amp_v} V is not a number")
    reach = {name: constants[name] for name in ("ideality", "ratio") if name in constants}
    if amp_v <= floor(temp_c, **reach):
        return 0.0
    if amp_v >= reading(VPPD_MAX, temp_c, **constants):
        raise TransferError(f"reading {amp_v} V lies beyond {VPPD_MAX} Vppd")
    return brentq(lambda swing: reading(swing, temp_c, **constants) - amp_v, 0.0, VPPD_MAX, xtol=1e-9)


def run_temperature(folder):
    """The .temp of the deck that signoff ran in folder."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise TransferError(f"no run.sp in {folder}")
    found = re.findall(r"^\.temp\s+(\S+)", deck.read_text(), re.M)
    if len(found) != 1:
        raise TransferError(f"run.sp in {folder} has {len(found)} .temp lines, not one")
    return float(found[0])


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise TransferError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise TransferError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise TransferError(f"{name} = {found[0]} is not finite")
    return value


POINT = re.compile(r"point (\d+) lo_vppd (\S+) amp_v (\S+) cm2_v (\S+) cm_dc (\S+)\s*")


def points(text):
    """(lo_vppd, amp_v, cm2_v) of each characterisation point, in order."""
    rows = []
    numbers = []
    for line in re.findall(r"^point\b.*$", text, re.M):
        match = POINT.fullmatch(line)
        if not match:
            raise TransferError(f"garbled point line: {line.strip()}")
        try:
            lo_vppd, amp_v, cm2_v = (float(value) for value in match.group(2, 3, 4))
        except ValueError:
            raise TransferError(f"point {match.group(1)} is garbled") from None
        if not all(math.isfinite(value) for value in (lo_vppd, amp_v, cm2_v)) or lo_vppd <= 0 or cm2_v < 0:
            raise TransferError(f"point {match.group(1)} has no measured LO")
        rows.append((lo_vppd, amp_v, cm2_v))
        numbers.append(int(match.group(1)))
    if len(rows) < 5:
        raise TransferError(f"{len(rows)} characterisation points, at least 5 needed")
    if numbers != list(range(1, len(rows) + 1)):
        raise TransferError("characterisation points missing, repeated or out of order")
    return rows


def error_pct(inferred, measured):
    return 100 * (inferred - measured) / measured


def at_swing(rows, target):
    """Signed error at target Vppd, interpolated between the points that bracket it."""
    ordered = sorted(rows)
    for (low_vppd, low_error), (high_vppd, high_error) in zip(ordered, ordered[1:]):
        if low_vppd <= target <= high_vppd:
            if high_vppd == low_vppd:
                return low_error
            share = (target - low_vppd) / (high_vppd - low_vppd)
            return low_error + share * (high_error - low_error)
    raise TransferError(f"no points bracket {target} Vppd")


def characterise(text, temp_c, **constants):
    """Lines to print for a detector_char run: each point, then error_pct and error_0p6_pct."""
    lines = []
    errors = []
    for index, (lo_vppd, amp_v, cm2_v) in enumerate(points(text), 1):
        inferred = vppd(amp_v, temp_c, **constants)
        error = error_pct(inferred, lo_vppd)
        errors.append((lo_vppd, error))
        lines.append(f"point {index}: LO {lo_vppd:.4f} Vppd, inferred {inferred:.4f} Vppd, "
                     f"error {error:+.2f} %, second-harmonic common mode {1e3 * cm2_v:.2f} mV")
    lines.append(f"error_pct = {max(abs(error) for _, error in errors):.4g}")
    lines.append(f"error_0p6_pct = {abs(at_swing(errors, 0.6)):.4g}")
    return lines


def top(text, temp_c, **constants):
    amp_v = figure(text, "amp_v")
    lo_vppd = figure(text, "lo_vppd_top")
    if lo_vppd <= 0:
        raise TransferError(f"lo_vppd_top = {lo_vppd} is no swing")
    inferred = vppd(amp_v, temp_c, **constants)
    return [f"amp_vppd = {inferred:.6g}",
            f"detector_error_pct = {abs(error_pct(inferred, lo_vppd)):.6g}"]


def dead(text, temp_c, **constants):
    return [f"dead_vppd = {vppd(figure(text, 'dead_amp_v'), temp_c, **constants):.6g}"]


def fit(text, temp_c, ratio=SINK_RATIO):
    """Swing factor that fits a characterisation run's points best, ideality and sink ratio held."""
    from scipy.optimize import least_squares

    rows = points(text)

    def residuals(guess):
        return [reading(lo_vppd, temp_c, IDEALITY, guess[0], ratio) - amp_v for lo_vppd, amp_v, _ in rows]

    result = least_squares(residuals, [1.0], bounds=([0.5], [2.0]))
    if not result.success:
        raise TransferError(f"fit failed: {result.message}")
    return result.x[0]


def fit_offset(text, temp_c):
    """Swing factor and sink ratio together, for a drive without the core's common mode."""
    from scipy.optimize import least_squares

    rows = points(text)

    def residuals(guess):
        factor, ratio = guess
        return [reading(lo_vppd, temp_c, IDEALITY, factor, ratio) - amp_v for lo_vppd, amp_v, _ in rows]

    result = least_squares(residuals, [1.0, 1.5], bounds=([0.5, 0.5], [2.0, 4.0]))
    if not result.success:
        raise TransferError(f"fit failed: {result.message}")
    return result.x


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crav.detector")
    parser.add_argument("job", choices=("char", "top", "dead", "fit", "fit-offset", "vppd"))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--amp", help="AMP_OUT - AMP_REF in volts, for vppd")
    parser.add_argument("--temp", help="temperature in C, for vppd")
    args = parser.parse_args(argv)
    try:
        if args.job == "vppd":
            if args.amp is None or args.temp is None:
                raise TransferError("vppd needs --amp and --temp")
            print(f"vppd = {vppd(args.amp, args.temp):.6g}")
            return 0
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TransferError("no run folder: set SIGNOFF_DIR or give --dir")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise TransferError(f"no run.log in {folder}")
        text = log.read_text(errors="replace")
        temp_c = run_temperature(folder)
        if args.job == "fit":
            print(f"swing factor {fit(text, temp_c):.4f} with sink ratio {SINK_RATIO}, ideality {IDEALITY} at {temp_c:g} C")
            return 0
        if args.job == "fit-offset":
            factor, ratio = fit_offset(text, temp_c)
            print(f"swing factor {factor:.4f}, sink ratio {ratio:.4f}, ideality {IDEALITY} at {temp_c:g} C")
            return 0
        lines = {"char": characterise, "top": top, "dead": dead}[args.job](text, temp_c)
    except (TransferError, ValueError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

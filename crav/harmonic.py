"""What the bracketed third harmonic buys: pn and vco benches on the extracted core with the tank as built and with its third mode moved away."""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crav.plot import PlotError, read_figures
from crav.run import UsageError, corner_name

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crav.toml"
BUILT = "l3=70p"
MOVED = "l3=20p"
FIGURES = [
    ("pn", "pn_1mhz_dbc", "phase noise at 1 MHz (dBc/Hz)"),
    ("pn", "f_ghz", "carrier (GHz)"),
    ("pn", "isf_rms_v_per_fc", "ISF rms (V/fC)"),
    ("pn", "amplitude_vpd", "drain amplitude (V)"),
    ("vco", "v3_over_v1", "v3/v1 at the drains"),
]


class HarmonicError(Exception):
    pass


def moved_copy(folder):
    """A copy of the project whose tertiary coil is 20 pH, so the third mode sits near 150 GHz."""
    copy = folder / "project"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    tank = copy / "spice" / "crav_tank.sp"
    text = tank.read_text()
    if text.count(BUILT) != 1:
        raise HarmonicError(f"{BUILT} is not in {tank} exactly once")
    tank.write_text(text.replace(BUILT, MOVED))
    # Both tanks hold the same drawn core and buffer, so the copy takes their GDS.
    (copy / "build" / "layout").mkdir(parents=True)
    for name in ["crav_core.gds", "crav_buffer.gds"]:
        gds = ROOT / "build" / "layout" / name
        if not gds.is_file():
            raise HarmonicError(f"no {gds}: run make build/layout/{name} first")
        shutil.copy2(gds, copy / "build" / "layout" / name)
    return copy


def sim(project, bench, out, corner, vtune=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "--out", str(out), "-j", "1"]
    if vtune is not None:
        command += ["--at", f"vtune={vtune:.4f}"]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    (Path(out).parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    # a command bench logs to command.log, a deck to run.log
    logs = sorted(Path(out).glob(f"spec/{bench}/*/{'command' if bench == 'pn' else 'run'}.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise HarmonicError(f"{bench} in {project} failed or left {len(logs)} run logs (see {out})")
    return read_figures(logs[0])


def variant(project, folder, corner):
    """pn at 23 GHz, then the vco bench at the VTUNE that the pn search found."""
    folder.mkdir(parents=True, exist_ok=True)
    figures = {"pn": sim(project, "pn", folder / "pn", corner)}
    if "vtune_v" not in figures["pn"]:
        raise HarmonicError(f"pn in {project} printed no vtune_v")
    figures["vco"] = sim(project, "vco", folder / "vco", corner, figures["pn"]["vtune_v"])
    return figures


def table(built, moved):
    lines = [f"{'':34} {'as built':>10} {'moved':>10}"]
    for bench, name, label in FIGURES:
        values = []
        for figures in (built, moved):
            if name not in figures[bench]:
                raise HarmonicError(f"{bench} printed no {name}")
            values.append(figures[bench][name])
        lines.append(f"{label:34} {values[0]:10.4g} {values[1]:10.4g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        corner = corner_name(argv[0] if argv else "tt")
    except UsageError as error:
        print(f"crav.harmonic: {error}", file=sys.stderr)
        return 2
    folder = ROOT / "build" / "harmonic" / corner
    try:
        copy = moved_copy(folder)
        with ThreadPoolExecutor(2) as pool:
            built = pool.submit(variant, ROOT, folder / "built", corner)
            moved = pool.submit(variant, copy, folder / "moved", corner)
            print(table(built.result(), moved.result()))
    except (HarmonicError, PlotError, OSError) as error:
        print(f"crav.harmonic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Records from the Verilog-A model: the tuning curve at fine steps and the code against frequency for every WSEL."""

import argparse
import csv
import re
import resource
import sys
from pathlib import Path

import numpy as np

from crav import model, spice, wave

TUNING_POINTS = 101
CODE_VTUNE = (0.1, 0.35, 0.6, 0.85, 1.1)
WSEL_CODES = range(16)
TREF = 4e-9
T_EDGE = 20e-9
CODE_STEP = 20e-12
RECORDS = spice.ROOT / "doc" / "records"
DRIVEN = {"REF_CLK", "RST_N", "START", "WSEL3", "WSEL2", "WSEL1", "WSEL0", "DIV_CLK", "TEST_EN"}
BRIDGE = re.compile(r"^\s*Alogic_in\s*\[([^\]]*)\]", re.IGNORECASE | re.MULTILINE)


class RecordError(RuntimeError):
    pass


def window_cycles(wsel):
    """REF_CLK cycles in the window of one WSEL code (WSEL 9 and up give 4096)."""
    if not 0 <= wsel <= 15:
        raise RecordError(f"WSEL {wsel} is outside 0 to 15")
    return 8 << min(wsel, 9)


def expected_code(f, wsel, tref=TREF):
    return f * window_cycles(wsel) * tref / 64


def tuning_gain(vtune, f):
    """df/dVTUNE by central differences (one-sided at the ends), in the units of f per volt."""
    vtune = np.asarray(vtune, dtype=float)
    f = np.asarray(f, dtype=float)
    if vtune.shape != f.shape or vtune.size < 3 or np.any(np.diff(vtune) <= 0):
        raise RecordError("tuning gain needs three or more points of rising VTUNE")
    return np.gradient(f, vtune)


def bridged_pins(text):
    """The analog pins that the counter's input bridge reads, in the order of the include."""
    match = BRIDGE.search(text)
    if not match:
        raise RecordError("no Alogic_in bridge in the counter include")
    pins = match.group(1).split()
    if "DIV_CLK" not in pins:
        raise RecordError("the counter include does not read DIV_CLK")
    return pins


def counter_include(folder):
    """benches/counter.inc beside the deck, with $ROOT resolved as signoff does."""
    text = (spice.ROOT / "benches" / "counter.inc").read_text()
    (Path(folder) / "counter.inc").write_text(text.replace("$ROOT", str(spice.ROOT)))
    return bridged_pins(text)


def tester_pins(pins, wsel, vdd):
    """Sources for the pins that the tester drives; every other bridged pin is tied low through 1k."""
    lines = [f"Vref ref_source 0 PULSE(0 {vdd} 0 100p 100p {TREF / 2 - 100e-12:.6g} {TREF:.6g})",
             "Rref ref_source REF_CLK 50",
             f"Vrst rst_source 0 PWL(0 0 2n 0 2.1n {vdd})",
             "Rrst rst_source RST_N 1k",
             f"Vstart start_source 0 PWL(0 0 {T_EDGE + 1e-9:.6g} 0 {T_EDGE + 1.1e-9:.6g} {vdd})",
             "Rstart start_source START 1k",
             f"Vhigh high_source 0 {vdd}"]
    for bit in range(4):
        node = "high_source" if wsel >> bit & 1 else "0"
        lines.append(f"Rwsel{bit} {node} WSEL{bit} 1k")
    if "TEST_EN" in pins:
        lines.append("Rtest_en high_source TEST_EN 1k")
    lines += [f"Rtie_{pin.lower()} {pin} 0 1k" for pin in pins if pin.upper() not in DRIVEN]
    return "\n".join(lines)


def code_deck(card, vdd, vtune, wsel, pins):
    window = window_cycles(wsel) * TREF
    stop = T_EDGE + 3 * TREF + window + 60e-9
    bits = " ".join(f"v(count{bit})" for bit in range(16))
    circuit = model.model_circuit(card, vdd, vtune).replace("Cclock DIV_CLK 0 5f\n", "")
    return f"""* model code at WSEL {wsel}, VTUNE {vtune:g} V
.param vdd={vdd}
.include counter.inc
{circuit}
{tester_pins(pins, wsel, vdd)}

.control
set num_threads=1
save v(div_clk) v(done) {bits}
tran {CODE_STEP:.6g} {stop:.6g} 0 {CODE_STEP:.6g}
let last = length(time) - 1
if v(done)[last] lt 0.5
  echo "code: DONE never rose"
  quit
end
meas tran done_at when v(done)=0.5 rise=1
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = code + weight * (v(count$bit)[last] gt 0.5)
  let weight = 2 * weight
end
let done_ns = done_at / 1n
echo "code = $&code"
echo "done_ns = $&done_ns"
linearize v(div_clk)
wrdata divided v(div_clk)
.endc
.end
"""


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_run(card, osdi, vdd, folder, vtune, wsel):
    """One measurement through the counter: the code, the model's frequency and the expected count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"code_{wsel:02d}_{vtune:.3f}"
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    pins = counter_include(run_folder)
    # Icarus cannot step back when ngspice rejects a time step, so a run that
    # reports it has lost step with the counter is stopped and recorded as failed.
    output = spice.run(code_deck(card, vdd, vtune, wsel, pins), run_folder, name, models=[osdi],
                       fatal=["XSPICE time is behind vtime"])
    found = spice.values(output, ["code", "done_ns"])
    time, divided = spice.read_table(run_folder / "divided", 1)
    f = 64 * wave.frequency(time, np.array(divided) - vdd / 2, 0.0, time[-1])
    return {"code": found["code"], "f": f, "expected": expected_code(f, wsel), "done_ns": found["done_ns"]}


def tuning_record(card, osdi, vdd, folder):
    rows = []
    for vtune in np.linspace(model.KNOTS[0], model.KNOTS[-1], TUNING_POINTS):
        vtune = round(float(vtune), 4)
        try:
            point = model.model_run(card, osdi, vdd, folder, vtune)
            rows.append({"vtune_v": vtune, "f_ghz": point.f / 1e9, "lo_vppd": point.lo_vppd,
                         "supply_ma": point.supply * 1e3, "error": ""})
        except (model.ModelError, spice.SimulationError, wave.WaveformError) as error:
            rows.append({"vtune_v": vtune, "f_ghz": "", "lo_vppd": "", "supply_ma": "", "error": str(error)})
    measured = [row for row in rows if not row["error"]]
    if len(measured) >= 3:
        gain = tuning_gain([row["vtune_v"] for row in measured], [row["f_ghz"] for row in measured])
        for row, value in zip(measured, gain):
            row["kvco_ghz_per_v"] = value
    return rows


def code_record(card, osdi, vdd, folder, vtunes=CODE_VTUNE, codes=WSEL_CODES):
    rows = []
    for wsel in codes:
        for vtune in vtunes:
            started = child_seconds()
            row = {"wsel": wsel, "vtune_v": vtune, "window_cycles": window_cycles(wsel)}
            try:
                result = code_run(card, osdi, vdd, folder, vtune, wsel)
                row.update({"f_ghz": result["f"] / 1e9, "code": int(result["code"]),
                            "expected": result["expected"], "count_error": result["code"] - result["expected"],
                            "done_ns": result["done_ns"], "error": ""})
            except (RecordError, model.ModelError, spice.SimulationError, wave.WaveformError) as error:
                row["error"] = str(error)
            row["cpu_s"] = child_seconds() - started
            print(f"WSEL {wsel:2d} VTUNE {vtune:.2f} V: "
                  + (row["error"] or f"code {row['code']}, expected {row['expected']:.2f}"), flush=True)
            rows.append(row)
    return rows


def write_csv(path, command, columns, rows):
    """A record with its generating command on the first line; numbers keep six significant digits."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {command}\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.6g}" if isinstance(row.get(column), float) else row.get(column, "")
                             for column in columns])


def bench_folder(out):
    """The model bench's own folder inside a signoff sim output folder."""
    found = sorted(Path(out).glob("spec/model/*/model/knots.csv"))
    if len(found) != 1:
        raise RecordError(f"expected one model bench run under {out}, found {len(found)}")
    return found[0].parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crav.records")
    parser.add_argument("out", help="output folder of signoff sim for the model bench")
    parser.add_argument("--records", default=str(RECORDS))
    args = parser.parse_args(argv)
    try:
        run = bench_folder(args.out)
        corner, vdd, _ = model.read_corner(run / "corner.csv")
        knots = model.read_knots(run / "knots.csv")
        folder = run / "records"
        osdi = model.build(folder)
        card = model.model_card(knots)
        held = model.model_card(knots, lo_on=False)
    except (RecordError, model.ModelError) as error:
        print(f"crav.records: {error}", file=sys.stderr)
        return 1
    command = f"make model-records CORNER={corner}"

    tuning = tuning_record(card, osdi, vdd, folder / "tuning")
    write_csv(Path(args.records) / f"tuning_{corner}.csv", command,
              ["vtune_v", "f_ghz", "kvco_ghz_per_v", "lo_vppd", "supply_ma", "error"], tuning)

    # The counter sees only the divided clock, so the LO is held off and the
    # time step follows the 360 MHz tone rather than the 23 GHz carrier.
    codes = code_record(held, osdi, vdd, folder / "code")
    write_csv(Path(args.records) / f"code_{corner}.csv", command,
              ["wsel", "window_cycles", "vtune_v", "f_ghz", "code", "expected", "count_error", "done_ns",
               "cpu_s", "error"], codes)
    failed = sum(1 for row in tuning + codes if row["error"])
    print(f"crav.records: {len(tuning)} tuning points and {len(codes)} code runs, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

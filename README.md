# CRAV

CRAV is a 23 GHz LC voltage-controlled oscillator, delivered as an analog hard
macro for a 21 to 24 GHz radar transceiver on IHP SG13G2. A cross-coupled
sg13_lv nMOS pair drives a sixth-order tank of three magnetically coupled
coils, whose two upper modes lie just below and above three times the
carrier. The tank shows a useful impedance at the third harmonic across the
whole tuning range without switched capacitors. A common-source buffer drives
the LO into the mixer. In test mode an npn13G2 divide-by-64, a CML-to-CMOS
converter and a 16-bit counter turn the frequency into a code, so a slow
production tester can read it.

```
 VDD --centre taps--+
                    |
 VTUNE --> [crav_tank + crav_core] --drains--> [crav_buffer] --LO_P/LO_N--> mixer
 IREF  -->  pair, tail, varactors, C1 C2 C3          |
                                                     | cap_cmim coupling
 ITEST, TEST_EN, VCC -----------------> [crav_divider /64] --CML--> [crav_c2c] --+
                                                                                |
 REF_CLK, RST_N, START, WSEL[3:0],
 TEST_EN, SCLK ---------------------> [crav_counter] <-------- DIV_CLK ---------+
                                       --> DONE, COUNT[15:0], SDO
```

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core, buffer and the tank's centre taps |
| DVDD | supply | 1.08 to 1.32 V | converter and test logic |
| VCC | supply | 2.25 to 2.75 V | divider |
| VSS | ground | | common ground |
| VTUNE | input | 0.1 to 1.1 V | varactor control, driven through 50 Ohm in every testbench |
| IREF | input | 1 mA | reference sunk by a degenerated diode-connected nMOS, mirrored to the tail and to the buffer's own bias leg |
| ITEST | input | 100 uA | reference of the divider and converter, whose mirrors are off while TEST_EN is low |
| LO_P, LO_N | output | | buffer drains, into the mixer |
| TEST_EN | input | DVDD CMOS | powers the test path; while it is low the counter idles with DONE low |
| REF_CLK | input | 250 MHz | window time base |
| RST_N, START, WSEL[3:0] | input | DVDD CMOS | reset, start of a measurement, window of 8 x 2^WSEL cycles (WSEL 10 to 15 give 4096) |
| DONE, COUNT[15:0] | output | DVDD CMOS | count ready, parallel count |
| SCLK | input | DVDD CMOS, high and low for at least 20 ns each | serial clock, sampled on REF_CLK |
| SDO | output | DVDD CMOS | serial count, MSB first |

The serial readout puts the MSB on SDO when DONE rises and changes SDO on
falling SCLK edges, so a tester samples SDO on 16 rising SCLK edges, MSB
first. SCLK clocks no flip-flop. It is sampled on REF_CLK, and SDO follows a
falling edge by two to three REF_CLK cycles (8 to 12 ns), so SCLK must stay
low for more than 12 ns before each rising edge. COUNT is loaded into the
shift register when DONE rises, which waits while SCLK is high. A START is
taken from any state while TEST_EN is high, and TEST_EN low returns the
logic to idle, so a divider stopped inside a window never reports a partial
count.

## Results

Every figure below comes from the sign-off run that `.ci/run` makes
(`signoff run signoff/crav.toml`, fixed seeds). The core is drawn, and each
bench that holds it simulates its extraction (capacitance only) with the
coil leads in the tank model. The buffer, divider and converter are
schematics with estimated wire loads, and the model is not built. The worst
corner is given first. The View column says which core the figure rests on:
"extracted" for the drawn core, "schematic" for a bench without the core.

| Row | Limit | Worst | tt | ss_cold | ff_hot | Bench | View |
|---|---|---|---|---|---|---|---|
| coverage_low, f_min | at most 22.5 GHz | 21.63 | 21.41 | 21.18 | 21.63 | tune | extracted |
| coverage_high, f_max | at least 23.5 GHz | 24.23 | 24.50 | 24.26 | 24.23 | tune | extracted |
| phase_noise at 23 GHz | at most -100 dBc/Hz | -103.1 | -104.4 | -104.9 | -103.1 | pn (estimate) | extracted |
| modes_bracket | at least 0% | 8.0 | 10.6 | 8.0 | 15.2 | modes | extracted |
| startup, t90 | at most 15 ns | 2.53 | | 2.53 | | startup | extracted |
| count, error | at most 1 | 0.88 | 0.29, 0.25 | 0.59, 0.13 | 0.81, 0.88 | top (VTUNE 0.1, 1.1) | extracted |
| function_typ, error | at most 1 | **no figure** | no figure: ngspice stopped at 49.6 ns (doc/failures.rst) | | | top (VTUNE 0.6) | extracted |
| lo_swing | at least 0.6 Vppd | 0.77 | 0.93, 0.92 | 0.99, 0.87 | 0.77, 0.94 | vco (VTUNE 0.1, 1.1) | extracted |
| power_core | at most 14 mW | 10.0 | 10.0 | | | power | extracted |
| power_test | at most 40 mW | 36.8 | 36.8 | | | power | extracted |
| divider_vce | at most 1.5 V | 1.33 | 1.27 | 1.33 | 1.18 | divider | schematic |
| divider_mismatch, ratio | 63.9 to 64.1 | 63.971 | 63.971 to 63.988 (10 samples) | | | divider | schematic |
| peak_oxide (own row) | at most 1.65 V | 1.62 | 1.51, 1.03 | 1.37, 1.10 | 1.62, 0.96 | vco (VTUNE 0.1, 1.1) | extracted |
| vco_mismatch_swing (own row) | at least 0.6 Vppd | 0.87 | 0.87 to 0.96 (10 samples, both VTUNE ends) | | | vco | extracted |
| upper_modes_damped, growth ratio (own row) | at most 0 | -2.67 | -2.67 | -2.70 | -3.25 | modes | extracted |
| upper_mode_return (own row) | 15 to 35 GHz | on the fundamental | 21.42, 24.50 | 21.19, 24.26 | 21.63, 24.23 | upper (VTUNE 0.1, 1.1) | extracted |
| vcc_off (own row) | -1 to 10 uA | 0.16 | 0.16 | | | power | extracted |
| core_tail (crav_core.toml) | 2.4 to 3.5 mA | 2.68 | 3.07 | 2.68 | 3.19 | core_bias | extracted |
| core_area (crav_core.toml) | at most 1250 um2 | 1172 | | | | layout | drawn |
| pn_typical (stretch) | at most -106 dBc/Hz | -104.4 | -104.4 | | | pn | extracted |
| tuning_range (stretch) | at least 14% | 11.4 | 13.4 | 13.5 | 11.4 | tune | extracted |
| vco_mismatch_f0, sigma (stretch, own row) | at most 0.2 GHz | 0.013 | 0.009 at VTUNE 0.1, 0.013 at 1.1 | | | vco | extracted |

The model_agreement, logic and flow rows have no bench yet and stand in
`signoff/pending`, with the parts of the specification not built yet. The
tuning curve of the same run is in doc/tune.png, doc/datasheet.rst has the
other figures, and doc/crossings.rst the crossings of the corners.

That run (commit 49655c5) ended in SIGNOFF FAIL on one item: the top bench
at tt and VTUNE 0.6 V stopped at 49.6 ns with ngspice's "timestep too small"
on the divider's input transistor, so function_typ has no figure. Every other
row was met or is listed in `signoff/pending`, and signoff/crav_core.toml
gave SIGNOFF PASS. The whole `.ci/run` took 52 minutes (3098 s) on 8 cores,
against an aim of 30, most of it in the seven top runs of 25 to 35
CPU-minutes each on the extracted core.

## Running it

Two commands set everything up and run it, from a clone of this repository:

| Command | What it does |
|---|---|
| `make count CORNER=tt VTUNE=0.6` | the main job: the whole circuit on transistors in test mode, printing the counter's code beside the count expected from the frequency measured on the same waveform |
| `make test` | the tests: pytest, then `signoff run` on signoff/crav_core.toml (the drawn core) and signoff/crav.toml (every bench) |

Each installs the Python packages it needs (numpy, scipy, matplotlib, pytest)
and builds the counter for Icarus and the core's GDS first. CI runs `.ci/run`, which also
installs the system packages and prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog,
Magic, KLayout with its Python module (`$PYTHON_EXE`), netgen, GNU make, and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`, which names each figure not yet met and
each part not yet built.

Other targets:

| Target | Job |
|---|---|
| `make tank K12=0.40 K13=0.30 K23=0.25` | the tank's three differential modes from a closed-form cubic, numpy.roots and an ngspice .ac, failing past 0.5% disagreement |
| `make tune CORNER=ss VDD=1.08 T=-40` | frequency and amplitude over VTUNE 0.1 to 1.1 V, with a plot in build/make/tune/tune.png |
| `make pn CORNER=tt VTUNE=0.6` | the phase-noise estimate at 1 MHz and its parts (without VTUNE, a search for 23 GHz) |
| `make core-pex` | draws the core with layout/crav_core.tcl in Magic and extracts it with `signoff extract` (build/extracted/crav_core.spice) |
| `make crossings` | outside CI: the shortest benches at the crossings of the corners, written to doc/crossings.rst (about an hour on two cores) |
| `make sta` | the test logic's flow, not built yet |

An unknown corner, a VTUNE outside 0.1 to 1.1 V or a missing kit stops a
target with a message and a non-zero exit.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: crav_tank, crav_core, crav_buffer, crav_latch, crav_divider, crav_c2c, and the top level crav |
| layout/ | crav_core.tcl, the Magic script of the drawn core, and its GDS touch-up and plot scripts |
| crossings/ | the configuration of the corner crossings that `make crossings` runs |
| rtl/ | crav_counter.sv, the window and counter |
| benches/ | ngspice decks, one for each bench of signoff/crav.toml |
| crav/ | Python: the make front end, the tank modes, the modes post-processing, the phase-noise estimate, waveform measurements |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the crossings report and the design failures met so far |

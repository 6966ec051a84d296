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
 REF_CLK, RST_N, START, WSEL[3:0] --> [crav_counter] <-------- DIV_CLK ---------+
                                       --> DONE, COUNT[15:0]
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
| TEST_EN | input | DVDD CMOS | powers the test path |
| REF_CLK | input | 250 MHz | window time base |
| RST_N, START, WSEL[3:0] | input | DVDD CMOS | reset, start of a measurement, window of 8 x 2^WSEL cycles (WSEL 10 to 15 give 4096) |
| DONE, COUNT[15:0] | output | DVDD CMOS | count ready, parallel count |
| SCLK, SDO | input, output | DVDD CMOS | serial count, not built yet |

The serial readout will put the MSB on SDO when DONE rises and change SDO on
falling SCLK edges, so a tester samples SDO on 16 rising SCLK edges, MSB
first.

## Results

Every figure below comes from the sign-off run that `.ci/run` makes
(`signoff run signoff/crav.toml`, fixed seeds), on the schematic with
estimated wire loads. No layout exists yet, so no figure comes from an
extracted core, and the model is not built. The worst corner is given first.

| Row | Limit | Worst | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| coverage_low, f_min | at most 22.5 GHz | 21.65 | 21.38 | 21.09 | 21.65 | tune |
| coverage_high, f_max | at least 23.5 GHz | 24.10 | 24.46 | 24.10 | 24.32 | tune |
| phase_noise at 23 GHz | at most -100 dBc/Hz | **-94.4 (unmet)** | -103.7 | -94.4 | -101.9 | pn (estimate) |
| modes_bracket | at least 0% | 10.2 | 12.2 | 10.2 | 16.2 | modes |
| startup, t90 | at most 15 ns | 2.32 | | 2.32 | | startup |
| count, error | at most 1 | 0.83 | 0.31, 0.23 | 0.46, 0.05 | 0.18, 0.83 | top (VTUNE 0.1, 1.1) |
| function_typ, error | at most 1 | 0.20 | 0.20 | | | top (VTUNE 0.6) |
| lo_swing | at least 0.6 Vppd | 0.74 | 0.80, 1.17 | 0.83, 1.18 | 0.74, 1.17 | vco (VTUNE 0.1, 1.1) |
| power_core | at most 14 mW | 8.68 | 8.68 | | | power |
| power_test | at most 40 mW | 36.8 | 36.8 | | | power |
| divider_vce | at most 1.5 V | 1.33 | 1.27 | 1.33 | 1.18 | divider |
| divider_mismatch, ratio | 63.9 to 64.1 | 63.974 | 63.974 to 63.985 (10 samples) | | | divider |
| pn_typical (stretch) | at most -106 dBc/Hz | -103.7 | -103.7 | | | pn |
| tuning_range (stretch) | at least 14% | 13.4 | 13.4 | 13.3 | 11.7 | tune |
| upper_modes_damped, growth ratio | at most 0 | -2.45 | -2.48 | -2.45 | -2.87 | modes |
| upper_mode_return | 15 to 35 GHz | on the fundamental | 21.39, 24.46 | 21.10, 24.10 | 21.65, 24.32 | upper (VTUNE 0.1, 1.1) |
| vcc_off | -1 to 10 uA | -0.16 | -0.16 | | | power |

The model_agreement, logic and flow rows have no bench yet, and phase_noise
misses at ss_cold. All stand in `signoff/pending`. The tuning curve of the
same run is in doc/tune.png, and doc/datasheet.rst has the other figures.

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

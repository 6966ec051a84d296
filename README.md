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
| ITEST | input | 100 uA at 1.55 to 1.95 V | reference of the divider and converter, whose mirrors are off while TEST_EN is low. The pin sits two diode drops above VSS (1.56 V at ff_hot, 1.76 V at tt, 1.94 V at ss_cold with TEST_EN high or low, and briefly up to 2.1 V at ss_cold while the divider starts), so its source must hold 100 uA up to VCC - 0.3 V. A pMOS mirror on VCC (the itest bench) delivers 97 uA at ss_cold with VCC 2.25 V, 0.32 V above the pin |
| LO_P, LO_N | output | | buffer drains, into the mixer. Every LO figure here and in doc/datasheet.rst assumes the benches' mixer-input model on each side, 1 pF in series into 1 kOhm in parallel with 40 fF to VSS. The swing depends strongly on this load, and a lighter mixer input gives a larger LO (doc/datasheet.rst, Tuning) |
| TEST_EN | input | DVDD CMOS | powers the test path; while it is low the counter idles with DONE low. START must follow its rise by at least 4 ns (one REF_CLK cycle) |
| REF_CLK | input | 250 MHz | window time base |
| RST_N, START, WSEL[3:0] | input | DVDD CMOS | reset, start of a measurement, window of 8 x 2^WSEL cycles (WSEL 9 to 15 give 4096) |
| DONE, COUNT[15:0] | output | DVDD CMOS | count ready, parallel count |
| AMP_OUT, AMP_REF | output | DC, 0.3 to 0.9 V | LO amplitude detector and its replica, on while TEST_EN is high; the LO in Vppd follows from AMP_OUT - AMP_REF and the die temperature through the transfer in doc/datasheet.rst (`python3 -m crav.detector vppd --amp V --temp C`). Read with a DC voltmeter of 10 MOhm or more |
| SCLK | input | DVDD CMOS, high and low for at least 20 ns each | serial clock, sampled on REF_CLK |
| SDO | output | DVDD CMOS | serial count, MSB first |

The serial readout puts the MSB on SDO when DONE rises and changes SDO on
falling SCLK edges, so a tester samples SDO on 16 rising SCLK edges, MSB
first. SCLK clocks no flip-flop. It is sampled on REF_CLK, and SDO follows a
falling edge by two to three REF_CLK cycles (8 to 12 ns), so SCLK must stay
low for more than 12 ns before each rising edge. COUNT is loaded into the
shift register when DONE rises, which waits while SCLK is high.

START must come at least 4 ns (one REF_CLK cycle) after TEST_EN rises. The
divider starts with TEST_EN, and its second output edge, which releases the
counter's divided-clock side from reset, comes up to 11.8 ns after TEST_EN
(ss_cold), while the window opens two to three REF_CLK cycles after START.
A START sooner than that can open the window before the divided clock is
counted, and the code then comes out short with nothing to mark it (10 for
12.2 at ss_cold with START and TEST_EN raised together). After that wait a
START is taken from any state while TEST_EN stays high. TEST_EN low returns
the logic to idle, so a divider stopped inside a window never reports a
partial count.

## Results

The latest run is `.ci/run` on a clean clone at commit 8fbbdcb, with an
empty HOME and only the system's directories and the tools' on PATH. It
ended in SIGNOFF PASS on all three configurations: crav_core, crav_buffer,
and crav with its 39 spec items and four faults. Two stretch rows were
missed, as listed in `signoff/pending`: pn_typical at tt (-104.6 against
-106 dBc/Hz), and count_start_with_test_en, which keeps the misuse of a
START raised together with TEST_EN (2.20 counts at ss_cold and VTUNE
1.1 V).
A second clean-clone run at 2c23434, which changes only documents and the
tests' shared ngspice runner, ended in SIGNOFF PASS on all three as well,
with every row figure in the table below the same, in 3441 s and 361
CPU-minutes.

The core and the LO buffer are drawn, and each bench that holds them
simulates their extraction (capacitance only) with the coil leads in the
tank and load models; the pn bench holds the core's extraction with the
buffer's schematic. The divider, converter and detector are schematics with
estimated wire loads. The View column says what a figure rests on. Where a bench runs both VTUNE ends,
the cell gives VTUNE 0.1 V first. doc/datasheet.rst gives every row with
its minimum, typical and maximum, and the plots.

<!-- rows: written by python3 -m crav.datasheet --readme, do not edit -->
From the values.csv files of the sign-off run of .ci/run at commit 8fbbdcb.

| Row | Limit | Worst | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|---|
| coverage_low | max 22.5 GHz | 21.59 | 21.38 | 21.16 | 21.59 | extracted core and buffer | tune |
| coverage_high | min 23.5 GHz | 24.27 | 24.61 | 24.45 | 24.27 | extracted core and buffer | tune |
| phase_noise | max -100 dBc/Hz | -102.7 | -104.6 | -105.1 | -102.7 | extracted core | pn |
| modes_bracket | min 0 % | 10.62 | 11.34 | 10.76 | 10.62 | extracted core and buffer | modes |
| startup | max 15 ns | 3.382 |  | 3.382 |  | extracted core and buffer | startup |
| count | max 1 counts | 0.7543 | 0.6544, 0.2807 | 0.4601, 0.1964 | 0.7543, 0.1215 | extracted core and buffer | top |
| power_core | max 14 mW | 11.04 | 11.04 |  |  | extracted core and buffer | power |
| power_test | max 40 mW | 35.09 | 35.09 |  |  | extracted core and buffer | power |
| divider_vce | max 1.5 V | 1.302 | 1.214 | 1.302 | 1.126 | schematic | divider |
| divider_vce_ramp | max 1.5 V | 1.292 | 1.292 | 1.221 | 1.23 | extracted core and buffer | ramp |
| model_agreement | max 1 % | 0.2119 | 0.2119 | 0.1293 | 0.1573 | model and extracted core | model |
| function_typ | max 1 counts | 0.09683 | 0.09683 |  |  | extracted core and buffer | top |
| lo_swing | min 0.6 V | 0.7976 | 0.9296, 0.8789 | 0.9556, 0.8176 | 0.7976, 0.9173 | extracted core and buffer | vco |
| divider_mismatch | min 63.9, max 64.1 | 63.99 | 63.99 to 64 (10 samples) |  |  | schematic | divider |
| logic_bench | max 0 | 0 | 0 |  |  | RTL | logic |
| logic_reset | max 0 | 0 | 0 |  |  | RTL | logic |
| sta_setup | min 0 ns | 0.3549 | 0.3549 |  |  | routed netlist | flow |
| sta_hold | min 0 ns | 0.0719 | 0.0719 |  |  | routed netlist | flow |
| route_violations | max 0 | 0 | 0 |  |  | routed netlist | flow |
| pn_typical (stretch) | max -106 dBc/Hz | -104.6 | -104.6 |  |  | extracted core | pn |
| tuning_range (stretch) | min 14 % | 14.03 | 14.03 |  |  | extracted core and buffer | tune |
| upper_modes_damped | max 0 | -4.744 | -4.744 | -4.767 | -5.413 | extracted core and buffer | modes |
| z3_ratio | min 0.35 | 0.4184 | 0.4872 | 0.4184 | 0.5584 | extracted core and buffer | modes |
| upper_mode_return | min 15, max 35 GHz | 21.18 | 21.4, 24.64 | 21.18, 24.48 | 21.61, 24.3 | extracted core and buffer | upper |
| vcc_off | min -1, max 10 uA | 1.586 | 1.586 |  |  | extracted core and buffer | power |
| peak_oxide | max 1.65 V | 1.61 | 1.488, 1.025 | 1.346, 1.088 | 1.61, 0.9454 | extracted core and buffer | vco |
| peak_oxide_cold_fast | max 1.65 V | 1.632 |  |  | 1.632, 0.9887 | extracted core and buffer | vco |
| count_start_with_test_en (stretch) | max 1 counts | 2.196 |  | 2.196 |  | extracted core and buffer | top |
| detector_accuracy | max 10 % | 7.548 | 3.224, 5.467 | 1.77, 1.749 | 7.548, 4.485 | extracted core and buffer | top |
| detector_accuracy_typ | max 10 % | 2.424 | 2.424 |  |  | extracted core and buffer | top |
| detector_transfer | max 10 % | 7.914 | 2.748 | 2.438 | 7.914 | extracted buffer | detector_char |
| detector_transfer_0p6 | max 10 % | 5.758 | 1.166 | 1.144 | 5.758 | extracted buffer | detector_char |
| detector_dead | max 0.1 V | 0 | 0 | 0 | 0 | extracted core and buffer | detector |
| divider_vce_large | max 1.5 V | 1.278 | 1.206 | 1.278 | 1.108 | schematic | divider |
| divider_ratio_large | min 63.9, max 64.1 | 63.99 | 64 | 63.99 | 64 | schematic | divider |
| no_lo_silent | max 0 | 0 | 0 | 0 | 0 | schematic | divider |
| no_lo_silent_mismatch | max 0 | 0 | 0 to 0 (10 samples) |  |  | schematic | divider |
| itest_headroom | min 0.2 V | 0.3155 | 0.7418 | 0.3155 | 1.191 | schematic | itest |
| itest_current | min 95, max 105 uA | 97.09 | 99.58 | 97.09 | 100.3 | schematic | itest |
| model_coverage_low | max 22.5 GHz | 21.66 | 21.46 | 21.24 | 21.66 | model and extracted core | model |
| model_coverage_high | min 23.5 GHz | 24.3 | 24.66 | 24.51 | 24.3 | model and extracted core | model |
| vco_mismatch_swing | min 0.6 V | 0.8537 | 0.8537 to 0.9399 (20 samples) |  |  | extracted core and buffer | vco |
| vco_mismatch_f0 (stretch) | max 0.2 GHz | 0.008009 | 0.006401, 0.008009 |  |  | extracted core and buffer | vco |
| core_area | max 1250 um2 | 1150 |  |  |  | drawn layout | crav_core |
| core_tail | min 2.4, max 3.5 mA | 2.679 | 3.069 | 2.679 | 3.193 | extracted core | core_bias |
| buffer_area | max 650 um2 | 641.1 |  |  |  | drawn layout | crav_buffer |
| buffer_drain | min 1.8, max 3 mA | 2.123 | 2.384 | 2.123 | 2.6 | extracted buffer | buffer_bias |
| buffer_drain_n | min 1.8, max 3 mA | 2.123 | 2.384 | 2.123 | 2.6 | extracted buffer | buffer_bias |
<!-- rows end -->

CI time. The run at 8fbbdcb took 2574 s of wall time and 269 CPU-minutes
on 8 cores, against 5844 s and 676 at cff4091 on another machine, where
the same divider and vco runs took 2.7 and 2.8 times as long. CI has 120 minutes, and the
budget that a 2-core machine can keep is about 220 CPU-minutes, so CI is
still outside it. Minutes of each bench at 8fbbdcb, summed over its run
folders (each run is one single-threaded ngspice, with eight sharing the
machine): top 113 over eight runs, pn 31 over three, divider 26 over 29,
vco 20 over 28, tune 14, upper 13, model 10 (two threads a corner),
startup 5, ramp 4, power 4, modes 3, detector_char 2, itest 2, flow 1.5
and detector 1; the faults took 260 s of wall time. The top bench holds
most of it: eight runs of the whole circuit to DONE at 64 to 68 ns, of
which the counter's reset and START synchronisers take 20 ns before the
window and its handshake back from the divided clock 12 to 16 ns after
it, at reltol 1e-4, which a looser tolerance would trade for a 0.2% shift
in frequency (doc/failures.rst). Each cut and its saving is in
doc/failures.rst. The crossings of the corners are in doc/crossings.rst
(`make crossings`, with every figure met).

## Running it

Two commands set everything up and run it, from a clone of this repository:

| Command | What it does |
|---|---|
| `make count CORNER=tt VTUNE=0.6` | the main job: the whole circuit on transistors in test mode, printing the counter's code beside the count expected from the frequency measured on the same waveform |
| `make test` | the tests: pytest, then `signoff run` on signoff/crav_core.toml (the drawn core), signoff/crav_buffer.toml (the drawn LO buffer) and signoff/crav.toml (every bench) |

The Python packages (numpy, scipy, matplotlib, pytest) are installed into a
virtual environment in build/venv, made from the system's own python3 (the
Debian package python3-venv), and every make target runs with build/venv/bin
first on PATH, so signoff's command benches use it too. Each command also
builds the counter for Icarus and the GDS of the core and the buffer first,
so either works as the first command in a fresh clone, whatever python3
comes first on the caller's PATH. `make count` takes 15 to 30 minutes on one
core, depending on the machine, and prints the simulated time every 2 ns; `make tune` and `make pn` print
each bench point as it finishes. CI runs `.ci/run`, which also installs the
system packages and prints `signoff/pending`.

A `signoff sim` typed by hand needs build/venv/bin first on PATH, as make
puts it, because the modes, top, detector and detector_char benches run
`python3 -m crav...` after ngspice. A python3 without scipy fails those
scripts, and the bench then gives no figure.

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog,
Magic, KLayout with its Python module (`$PYTHON_EXE`, or else in the system's own python3), netgen, OpenVAF,
OpenROAD and Yosys with the stock OpenROAD-flow-scripts under `$FLOW_HOME`,
GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`, which names each figure not yet met and
each part not yet built.

Other targets:

| Target | Job |
|---|---|
| `make tank K12=0.40 K13=0.30 K23=0.25` | the tank's three differential modes from a closed-form cubic, numpy.roots and an ngspice .ac, failing past 0.5% disagreement. The couplings in this example are the plan's first guess, not the tank as built; plain `make tank` uses the built couplings 0.50, 0.02 and 0.22 with the built coils (300, 315 and 70 pH) |
| `make tune CORNER=ss VDD=1.08 T=-40` | frequency and amplitude over VTUNE 0.1 to 1.1 V, with a plot in build/make/tune/tune.png (4 to 12 minutes on one core); it sweeps VTUNE itself and refuses a VTUNE |
| `make pn CORNER=tt VTUNE=0.6` | the phase-noise estimate at 1 MHz and its parts (without VTUNE, a search for 23 GHz; 7 to 30 minutes). At a given VTUNE the carrier is not at 23 GHz, so the phase_noise verdict is not printed |
| `make pn-band CORNER=ss` | outside CI: the phase-noise estimate at eleven VTUNE points across the band, seven of them between 0.5 and 0.8 V where the band's middle lies (about 50 minutes on two cores) |
| `make third-harmonic CORNER=tt` | outside CI: pn and vco benches on the extracted core with the tank as built and with its third mode moved to about 150 GHz (about 20 minutes on two cores) |
| `make core-pex` | draws the core with layout/crav_core.tcl in Magic and extracts it with `signoff extract` (build/extracted/crav_core.spice) |
| `make crossings` | outside CI: the shortest benches at the crossings of the corners, written to doc/crossings.rst (about 50 minutes on two cores) |
| `make sta` | the test logic through the stock OpenROAD flow (ihp-sg13g2, sg13g2_stdcell), then timing at the slow and fast corners with a 5% derate and the power at 420 MHz of divided clock (2 to 5 minutes) |
| `make model-records CORNER=tt` | outside CI: the model bench at CORNER, then the model's tuning curve at 101 VTUNE points and its codes through the counter for every WSEL, into doc/records (about 35 CPU-minutes) |
| `make datasheet RUN_NAME=...` | the datasheet's plots and rows table from the last sign-off run in build/signoff and the pn-band runs |

An unknown corner, a VTUNE outside 0.1 to 1.1 V or a missing kit stops a
target with a message and a non-zero exit.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: crav_tank, crav_core, crav_buffer, crav_buffer_load (the buffer's coil), crav_latch, crav_divider, crav_c2c, crav_detector, and the top level crav |
| layout/ | crav_core.tcl and crav_buffer.tcl, the Magic scripts of the drawn core and LO buffer, their shared helpers in crav_draw.tcl, and the GDS touch-up and plot scripts |
| crossings/ | the configuration of the corner crossings that `make crossings` runs |
| rtl/ | crav_counter.sv, the window, counter and serial readout |
| flow/ | the OpenROAD flow's configuration, SDC and timing script for the test logic |
| benches/ | ngspice decks, one for each bench of signoff/crav.toml, and the Icarus logic benches in benches/logic |
| crav/ | Python: the make front end, the tank modes, the modes post-processing, the phase-noise estimate, waveform measurements, the logic and flow runners, the datasheet's plots and table |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | crav_vco.va, the Verilog-A model (doc/model.rst) |
| doc/ | the datasheet, the model's description and records, the design review table, the crossings report and the design failures met so far |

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
| LO_P, LO_N | output | | buffer drains, into the mixer |
| TEST_EN | input | DVDD CMOS | powers the test path; while it is low the counter idles with DONE low |
| REF_CLK | input | 250 MHz | window time base |
| RST_N, START, WSEL[3:0] | input | DVDD CMOS | reset, start of a measurement, window of 8 x 2^WSEL cycles (WSEL 9 to 15 give 4096) |
| DONE, COUNT[15:0] | output | DVDD CMOS | count ready, parallel count |
| AMP_OUT, AMP_REF | output | DC, 0.3 to 0.9 V | LO amplitude detector and its replica, on while TEST_EN is high; G x (AMP_OUT - AMP_REF) is the LO in Vppd, with the gain G of doc/datasheet.rst. Read with a DC voltmeter of 10 MOhm or more |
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

The design is not signed off at its current commit. The amplitude detector,
the drawn LO buffer and the test-path mends came in after the last passing
sign-off run, and no `.ci/run` of the current commit has been made. A
clean-clone run was started at commit 25d0cf8, where the divider bench fed
ITEST from a pMOS mirror; `signoff sim` of that bench's ten mismatch samples
at the same commit stopped in one sample's operating point. The bench now
uses ideal references. With them all ten samples ran, divider_mismatch is
met (63.992 to 63.996) and no_lo_silent_mismatch is missed in 2 of 10
samples. In the top runs of that clean-clone run, detector_accuracy is
missed at ff_hot and VTUNE 0.1 V (12.2% against 10%). `signoff/pending`
lists both (doc/failures.rst).

The table below is still that of the last passing run, `.ci/run` on a clean
clone at commit e2b08c9, before these changes, in which both configurations
then present ended in SIGNOFF PASS. The stretch row pn_typical was missed
(-103.4 against -106 dBc/Hz at tt) and is listed in `signoff/pending`.

The core and the LO buffer are drawn, and each bench that holds them
simulates their extraction (capacitance only) with the coil leads in the
tank and load models; the pn bench holds the core's extraction with the
buffer's schematic. The divider, converter and detector are schematics with
estimated wire loads. The View column says what a figure rests on. Where a bench runs both VTUNE ends,
the cell gives VTUNE 0.1 V first. doc/datasheet.rst gives every row with
its minimum, typical and maximum, and the plots.

<!-- rows: written by python3 -m crav.datasheet --readme, do not edit -->
From the values.csv files of the sign-off run of .ci/run at commit e2b08c9.

| Row | Limit | Worst | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|---|
| coverage_low | max 22.5 GHz | 21.71 | 21.51 | 21.28 | 21.71 | extracted core | tune |
| coverage_high | min 23.5 GHz | 24.46 | 24.81 | 24.63 | 24.46 | extracted core | tune |
| phase_noise | max -100 dBc/Hz | -101.6 | -103.4 | -104.8 | -101.6 | extracted core | pn |
| modes_bracket | min 0 % | 6.825 | 7.586 | 8.367 | 6.825 | extracted core | modes |
| startup | max 15 ns | 2.627 |  | 2.627 |  | extracted core | startup |
| count | max 1 counts | 0.6394 | 0.2483, 0.5902 | 0.6394, 0.3173 | 0.1468, 0.2363 | extracted core | top |
| power_core | max 14 mW | 11.02 | 11.02 |  |  | extracted core | power |
| power_test | max 40 mW | 36.79 | 36.79 |  |  | extracted core | power |
| divider_vce | max 1.5 V | 1.33 | 1.272 | 1.33 | 1.181 | schematic | divider |
| model_agreement | max 1 % | 0.1877 | 0.1877 | 0.1179 | 0.1474 | model and extracted core | model |
| function_typ | max 1 counts | 0.1994 | 0.1994 |  |  | extracted core | top |
| lo_swing | min 0.6 V | 0.6974 | 0.837, 0.944 | 0.8861, 0.8589 | 0.6974, 0.9844 | extracted core | vco |
| divider_mismatch | min 63.9, max 64.1 | 63.97 | 63.97 to 63.99 (10 samples) |  |  | schematic | divider |
| logic_bench | max 0 | 0 | 0 |  |  | RTL | logic |
| logic_reset | max 0 | 0 | 0 |  |  | RTL | logic |
| sta_setup | min 0 ns | 0.2988 | 0.2988 |  |  | routed netlist | flow |
| sta_hold | min 0 ns | 0.0665 | 0.0665 |  |  | routed netlist | flow |
| route_violations | max 0 | 0 | 0 |  |  | routed netlist | flow |
| pn_typical (stretch) | max -106 dBc/Hz | -103.4 | -103.4 |  |  | extracted core | pn |
| tuning_range (stretch) | min 14 % | 14.27 | 14.27 |  |  | extracted core | tune |
| upper_modes_damped | max 0 | -4.861 | -4.873 | -4.861 | -5.606 | extracted core | modes |
| z3_ratio | min 0.35 | 0.607 | 0.7108 | 0.607 | 0.8186 | extracted core | modes |
| upper_mode_return | min 15, max 35 GHz | 21.29 | 21.51, 24.81 | 21.29, 24.63 | 21.72, 24.46 | extracted core | upper |
| vcc_off | min -1, max 10 uA | 0.3809 | 0.3809 |  |  | extracted core | power |
| peak_oxide | max 1.65 V | 1.598 | 1.477, 1.015 | 1.337, 1.078 | 1.598, 0.9397 | extracted core | vco |
| model_coverage_low | max 22.5 GHz | 21.69 | 21.49 | 21.26 | 21.69 | model and extracted core | model |
| model_coverage_high | min 23.5 GHz | 24.42 | 24.77 | 24.59 | 24.42 | model and extracted core | model |
| vco_mismatch_swing | min 0.6 V | 0.8034 | 0.8034 to 0.9664 (20 samples) |  |  | extracted core | vco |
| vco_mismatch_f0 (stretch) | max 0.2 GHz | 0.00799 | 0.006532, 0.00799 |  |  | extracted core | vco |
| core_area | max 1250 um2 | 1150 |  |  |  | extracted core | crav_core |
| core_tail | min 2.4, max 3.5 mA | 2.679 | 3.069 | 2.679 | 3.193 | extracted core | core_bias |
<!-- rows end -->

The whole `.ci/run` at e2b08c9 took 66 minutes (3975 s) on 8 cores and 424
CPU-minutes, against an aim of 30 minutes. The top bench has since been cut
from about 30 to about 18 to 32 minutes a run (doc/failures.rst), and a
whole run of the current design has not been timed. The crossings of the corners are in
doc/crossings.rst (`make crossings`, with every figure met).

## Running it

Two commands set everything up and run it, from a clone of this repository:

| Command | What it does |
|---|---|
| `make count CORNER=tt VTUNE=0.6` | the main job: the whole circuit on transistors in test mode, printing the counter's code beside the count expected from the frequency measured on the same waveform |
| `make test` | the tests: pytest, then `signoff run` on signoff/crav_core.toml (the drawn core), signoff/crav_buffer.toml (the drawn LO buffer) and signoff/crav.toml (every bench) |

Each installs the Python packages it needs (numpy, scipy, matplotlib, pytest)
and builds the counter for Icarus and the GDS of the core and the buffer first, so either works as
the first command in a fresh clone. `make count` takes 18 to 30 minutes on one
core and prints the simulated time every 2 ns; `make tune` and `make pn` print
each bench point as it finishes. CI runs `.ci/run`, which also installs the
system packages and prints `signoff/pending`.

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog,
Magic, KLayout with its Python module (`$PYTHON_EXE`), netgen, OpenVAF,
OpenROAD and Yosys with the stock OpenROAD-flow-scripts under `$FLOW_HOME`,
GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`, which names each figure not yet met and
each part not yet built.

Other targets:

| Target | Job |
|---|---|
| `make tank K12=0.40 K13=0.30 K23=0.25` | the tank's three differential modes from a closed-form cubic, numpy.roots and an ngspice .ac, failing past 0.5% disagreement. The couplings in this example are the plan's first guess, not the tank as built; plain `make tank` uses the built couplings 0.50, 0.02 and 0.22 with the built coils (300, 315 and 70 pH) |
| `make tune CORNER=ss VDD=1.08 T=-40` | frequency and amplitude over VTUNE 0.1 to 1.1 V, with a plot in build/make/tune/tune.png (about 12 minutes on one core); it sweeps VTUNE itself and refuses a VTUNE |
| `make pn CORNER=tt VTUNE=0.6` | the phase-noise estimate at 1 MHz and its parts (without VTUNE, a search for 23 GHz; 7 to 11 minutes). At a given VTUNE the carrier is not at 23 GHz, so the phase_noise verdict is not printed |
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

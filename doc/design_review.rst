Design review
=============

The plan was reviewed before design work began, and again later by reading the
plan and the specification a second time. Each finding below is kept with its
failing case, its severity, the fix taken and the test or run that covers it.
Findings R1 to R14 come from the first reading, S1 to S4 from the second,
T1 to T5 from a reading of the phase-noise budget, the oxide limit, the
drawn core and the readout after the first circuit, and U1 to U5 from a
reading of the plan for the later work (harmonic shaping, the common-mode
resonance, the amplitude detector and CI time). V1 to V6 come from a reading of
the divider and converter netlists with an operating point at ss_cold and a
14 ns transient at tt. W1 to W5 come from a reading of the plan for the
detector's transfer, the band and amplitude modes, the drawn divider and the
CI time. X1 and X2 come from whole-circuit runs of a 1 ns supply ramp and of a
START raised with TEST_EN.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A large primary capacitor (150 fF) shorts the drains at 3f0, so the
       drains see about 20 Ohm at 3f0 against 700 Ohm at f0 and the third
       harmonic is never shaped, while the bracket row still passes.
     - high
     - The fundamental's capacitance sits on the coupled secondary (C2 with
       the varactors) and C1 is little more than the parasitics. The modes
       bench prints z3_ratio at the drains (now a row, U1).
     - modes bench (z3_ratio), vco bench (v3_over_v1)
   * - R2
     - With the capacitance on a coupled secondary, the lower upper mode can
       peak at the drains above the fundamental's impedance, and the pair can
       start near 65 GHz.
     - high
     - Each upper mode's small-signal growth rate must stay below the
       fundamental's at every corner and VTUNE. The tune, startup and top
       benches print no frequency when the oscillation is off the
       fundamental.
     - modes bench (growth_ratio, upper_peak_ratio); tune, startup and top
       decks
   * - R3
     - cap_cmim moves 10% at the corners, which moves the upper modes by
       about 5% either way, more than the original detuning recipe allowed.
     - high
     - The bracket keeps 1.5% or more at every corner, with the corner
       spread budgeted at about 5%.
     - modes_bracket row at tt, ss_cold and ff_hot
   * - R4
     - A capacitance budget that leaves the band 1% high and 9.6% wide loses
       coverage at ff_hot.
     - high
     - A tuning range of 13% or more at typical, centred with the coupled
       equations, with 2% to spare at each end at every corner.
     - coverage_low and coverage_high rows
   * - R5
     - A one-off start-up kick dies within 0.2 ns while the tail is still
       biasing, so start-up rests on numerical rounding.
     - high
     - A seeded noise current of density 4kT/Rp across the tank for the
       whole run, and a tail mirror that settles within 3 ns. The mirror
       later went to 1 mA and 0.6 um for phase noise (T4), and still
       settles in 1.5 ns at ss_cold. The startup bench prints t_bias_ns.
     - startup row and t_bias_ns; benches/tank_noise.inc
   * - R6
     - REF_CLK and the divided clock timed as related leave 0.1 ns windows,
       and setup fails at the slow corner.
     - high
     - Each crossing between REF_CLK, DIV_CLK and SCLK is held to one
       period of the receiving clock with the clock latency left out, and
       its hold check is dropped. OpenSTA's asynchronous clock groups would
       remove those bounds too, so none are set.
     - sta_setup and sta_hold rows (make sta, flow bench)
   * - R7
     - The divider's input network always hangs on the LO, but the
       oscillator benches left it out.
     - medium
     - The vco, tune, modes and pn benches carry the whole divider with
       TEST_EN low.
     - vco, tune, modes and pn benches, which instantiate the top level
   * - R8
     - The divider bench drove only 0.3 Vppd, while the buffer delivers up to
       about 2 Vppd.
     - medium
     - The divider bench runs either drive (drive_vppd), 0.3 Vppd by default
       and 2 Vppd where a row asks for it.
     - divider_vce and divider_mismatch at 0.3 Vppd, divider_vce_large and
       divider_ratio_large at 2 Vppd, every corner
   * - R9
     - Followers in front of data pairs leave the off transistor at about
       2 Vbe collector-emitter.
     - medium
     - Data pairs take the previous latch's collectors directly, and
       followers drive clock inputs only.
     - divider_vce row
   * - R10
     - Resistor follower sinks and fixed bias strings draw several mA from
       VCC with the test path off.
     - medium
     - Every sink is an sg13_hv_nmos mirrored from ITEST and every bias
       string is switched by TEST_EN.
     - power bench (vcc_off_ua)
   * - R11
     - Lossy .ac peaks sit up to 1% from the lossless roots, and with every K
       at zero two modes do not show at the primary.
     - medium
     - The comparison .ac uses coils at Q of 100 or more, drives each branch
       in turn and reads each mode where its peak is largest.
     - make tank and tests/test_tank.py
   * - R12
     - From START to DONE takes up to 62 ns, so a fixed 70 ns run can end
       before DONE.
     - medium
     - The top bench runs until DONE.
     - count and function_typ rows
   * - R13
     - A 1 kOhm VTUNE source alone gives about -100 dBc/Hz at 1 MHz.
     - medium
     - Every bench drives VTUNE through 50 Ohm, and the pn estimate counts
       that resistor.
     - every deck; pn bench
   * - R14
     - A series resistor alone gives Q 45 at 69 GHz and flatters the
       harmonic.
     - medium
     - Each coil has a series resistor of w0 L / 20 and a parallel resistor
       of 60 w0 L, so Q is 15 at both 23 and 69 GHz.
     - spice/crav_tank.sp; make tank prints Q at f0 and 3f0
   * - S1
     - With TEST_EN low at VCC 2.75 V and 105 C every sink is off, the loads
       drop nothing, and a clock pair or sink can sit near 2 V while the
       divider bench only measured Vce while the divider divides.
     - high
     - Every sink, follower sinks included, is an sg13_hv_nmos mirrored from
       ITEST, the input bias is pulled up to VCC when off, and the divider
       bench starts with TEST_EN low, raises it, then lowers it again, so
       vce_max_v covers the off state and both edges.
     - divider_vce row at tt, ss_cold and ff_hot
   * - S2
     - A growth ratio of 0.9 lets the 65 GHz mode saturate first on some
       power-ups, after which the fundamental can die, and a single seed
       never shows it.
     - high
     - The pair's gates take the secondary, which swings against the
       primary at both upper modes, so the pair damps them and the growth
       ratio is negative. The suggested bound on the upper modes' drain
       impedance does not apply to this drive: the lower upper mode still
       peaks at the drains above the fundamental (upper_peak_ratio about
       3.4), but the pair sees it through the secondary in the opposite
       phase. A run forced into the upper mode must return to the
       fundamental.
     - rows upper_modes_damped (growth_ratio at most 0) and
       upper_mode_return (upper bench) at every corner and both VTUNE ends
   * - S3
     - The estimate from one set of injections left out the tail and IREF
       noise, which changes the amplitude and through the varactors the
       frequency. With a 12 to 1 mirror that noise alone can reach the
       limit.
     - high
     - The pn estimate measures the pushing (frequency against IREF, 5%
       either side) and adds the tail's common-mode noise current at 1 MHz
       from .noise through it. A test runs an oscillator with a known
       pushing and tail noise. The first estimate showed the tail part at
       -92 dBc/Hz, and the mirror was then lengthened and enlarged.
     - pn bench (pn_tail_dbc, pushing_ghz_per_ma); tests/test_pn.py;
       phase_noise row, still unmet and listed in signoff/pending
   * - S4
     - The serial readout did not say whether the MSB is on SDO before the
       first SCLK edge, so a tester could read half the code.
     - medium
     - The MSB is on SDO when DONE rises, SDO changes on falling SCLK edges,
       and the tester samples on 16 rising edges. The rule is in the port
       table of the README. The shift register is not built yet.
     - listed in signoff/pending until the shift register and its logic
       bench exist
   * - T1
     - AC-coupled varactors biased through rppd act like R/2 in series with
       VTUNE for each gate resistor R. 1 kOhm gives about -101 dBc/Hz at
       4.9 GHz/V, while the estimate counts only the 50 Ohm VTUNE source.
     - high
     - No resistor sits on a varactor terminal. The gates are on the
       secondary and source and drain on VTUNE, so the estimate's VTUNE
       term is the whole of it.
     - spice/crav_core.sp; pn bench (pn_vtune_dbc)
   * - T2
     - Magic extracts no inductance. 10 pH of lead on the 70 pH tertiary
       cuts the bracket to 1.3% at ss_cold, and 15 pH on L2 takes f_max at
       ss_cold under 23.5 GHz, while the capacitance-only extraction still
       looks clean.
     - high
     - layout/crav_core.tcl prints each pin pair's lead length, and
       spice/crav_tank.sp carries a series lead inductance for each branch
       at 1 pH per um of the longer lead.
     - modes_bracket, coverage_low and coverage_high on the extracted core
       with the leads; tests/test_layout.py
   * - T3
     - The LO buffer took its gate bias from the IREF node, so a longer or
       degenerated reference diode moved the buffer current, down to about
       0.43 mA a side at ss_cold and lo_vppd near 0.5 V.
     - medium
     - The buffer has its own leg of the mirror (IBUF), a pMOS mirror and a
       diode sized for the buffer pair's current density.
     - lo_swing at tt, ss_cold and ff_hot and both VTUNE ends; power_core
   * - T4
     - The estimate read the tail's common-mode noise and current at bias
       point 0 only, where a degenerated tail has the least headroom, about
       1.5 dB low against the cycle mean.
     - medium
     - The common-mode .noise runs at all 16 bias points, and the tail part
       uses the cycle mean of the noise amplitude over the cycle-mean
       current.
     - pn bench (pn_tail_dbc); tests/test_pn.py, with a tail whose noise
       varies over the cycle
   * - T5
     - TEST_EN falling inside a long window stops DIV_CLK with the window
       still open in its domain. The state waits, a new START is ignored,
       and when TEST_EN rises again DONE reports a partial count as valid.
     - medium
     - TEST_EN enters the counter through a REF_CLK synchroniser, the logic
       returns to idle with DONE low while it is low, and START is taken
       from any state.
     - logic bench (logic_bench row): TEST_EN falls 4 us into a WSEL 15
       window and the divider stops, a START while TEST_EN is low is
       ignored, DONE stays low, and a START after TEST_EN returns gives
       5888 against 5888.00
   * - U1
     - Tuning the secondary and tertiary alike near 3f0 leaves the secondary
       about 25 fF, less than the pair's gates and wiring, so the
       fundamental's capacitance moves to C1 and shorts the drains at 3f0.
       A sweep of L1, K12, K13, K23 and L2C2 never passed 0.08 for
       ``|Z(3f0)|/|Z(f0)|`` against 0.35.
     - high
     - The fundamental and the pair's gates stay on the secondary. C1 went
       from 4.2 um to 2.0 um, so the drains carry little more than their
       own wiring, and L1 went from 280 to 300 pH. That lifts the lower
       upper mode from about 50 to 59 GHz, and 3f0 sits high on its skirt.
     - z3_ratio row (modes bench, extracted core, every corner); vco bench
       (v3_over_v1); make third-harmonic
   * - U2
     - A keep-alive current at a shared emitter flows in the on device, so
       it cannot stop the top bench's time-step failure in the divider's
       input npn13G2, and separate emitters cost the input pair its Vce
       margin.
     - high
     - No keep-alive was added. The stop was repeated with the input
       stage's nodes saved: the on device saturated at each LO peak
       (base-collector 0.54 V forward), because the input sink's drain
       capacitance let the pair draw current peaks of twice its bias, and
       the stop fell on one of the tank noise source's breakpoints, set
       every 1 ps. A 150 Ohm resistor between the emitters and the sink
       brings the junction down to about 0.2 V forward, the top bench's
       noise steps every 5 ps, and the bench is back at reltol 1e-4
       (doc/failures.rst).
     - count, function_typ and detector_accuracy rows (top bench, every
       corner, reltol 1e-4); divider_vce
   * - U3
     - The pair's gate capacitance ties the common source to the
       secondary's common-mode node, so a common-mode resonance depends on
       how the coil halves couple. The plan took 0.5 for that coupling.
     - high
     - Each coil's halves are coupled in the tank model (kh). A Neumann
       integral over one turn of the coil's size gives -0.02 to -0.07,
       because the halves face each other with antiparallel currents, so kh
       is -0.05 and not 0.5. The differential inductance and couplings are
       unchanged. A resonance at the common source centred at that kh met
       its rows over kh -0.20 to +0.10, and one at the primary's centre tap
       met them at every corner but missed at kh -0.20 (0.916). Both cost
       phase noise and LO swing, so neither is in the design
       (doc/failures.rst).
     - tests/test_tank.py; the common-mode resonance's runs recorded in
       doc/failures.rst; later_cm_resonance in signoff/pending
   * - U4
     - A detector read from a settled 100 ns run with the divider switching
       costs 15 to 22 CPU-minutes a run, and its fault would repeat them.
     - high
     - The detector settles before the counting window opens (its reading
       from 15 to 20 ns equals that from 25 to 30 ns) and is read in the
       seven existing top runs. Its planted fault is aimed at the dead-LO
       bench, a 20 ns run without oscillation of about one minute.
     - detector_accuracy (top bench, every corner, both VTUNE ends);
       detector_dead and the detector_replica_sink fault (detector bench)
   * - U5
     - The test logic takes 2.05 mW, which power_test does not count, so the
       test path has about 1.1 mW left under 40 mW.
     - medium
     - No keep-alive current is added. The detector draws from DVDD and
       VCC, and the power bench counts both supplies in test_path_mw while
       the test path is on. The datasheet gives the whole test path's power
       with the logic.
     - power_test; the datasheet's power section
   * - V1
     - With no LO the divider free-ran (DIV_CLK 809 MHz at tt with balanced
       inputs, 446 MHz with 40 mV imbalance), so a dead oscillator still gave
       a count and DONE.
     - high
     - The input pair's bases are biased 35 mV apart (Xoffset, 350 Ohm at
       100 uA), which keeps the first clock steered with no LO and stops the
       divider. The smallest LO puts about 0.23 Vppd on the bases, so the
       offset only moves its crossings. The divider bench's run without LO
       (drive_vppd 0) holds the inputs at 1.2 V through 50 Ohm and counts
       DIV_CLK edges from 11 ns on. The count is printed only when the input
       stage is biased and steered, so a dead divider cannot pass.
       The converter also has an input offset (Xbias_offset, 52 mV at tt),
       because with the divider stopped its AC-coupled gates settle to zero
       difference and its own offsets let DIV_CLK give one late edge in two
       of ten mismatch samples.
     - no_lo_silent row (divider bench, every corner) and
       no_lo_silent_mismatch (10 samples); divider_mismatch at 0.3 Vppd;
       tests/test_crossings.py
   * - V2
     - At ss_cold the sinks followed their drain voltage. The first latch's
       tail had 58 mV above saturation and carried 1.14 mA against 1.40 mA,
       and at VCC 2.75 V with ss devices vce_max_v was 1.406 V.
     - medium
     - The latch sinks are 0.75 um long at 33 um per 100 uA, and the input
       stage's sink and its bias sink are 1 um long at 40 um per 100 uA.
       The reference and the followers' sinks stay 0.5 um long, because a
       20 um by 0.5 um device and a 40 um by 1 um device need the same gate
       voltage for 100 uA within a few mV. At ss_cold the first latch now
       carries 1.33 mA at 0.26 V of drain and the later latches 99 to 100%
       of their design current. With flatter sinks the highest Vce at VCC
       2.75 V in the cold moved to the followers of stages 4 to 6, so the
       loads of stages 3 to 5 are 8% smaller. Note that the sink gates now
       take longer to charge. Settled at tt, the test path draws 15.07 mA
       from VCC and 0.50 mA from DVDD (about 38.3 mW, 0.8 mW more than
       before). The power bench now reads from 19 to 21 ns, once the
       sinks have settled, and gave test_path_mw 35.2 mW at tt in the
       clean-clone run at 25d0cf8. make crossings at 87874f7 gave vce_max_v
       1.355 V at ss_cold_vcc_high, 0.145 V under the limit.
     - divider_vce at every corner; make crossings (ss_cold_vcc_high);
       sink currents from a transient of one divider at ss_cold
   * - V3
     - divider_mismatch was read over three output periods from 12 ns, so it
       mostly saw the converter settling (tens of ps, worth 0.3 in the
       ratio).
     - medium
     - The ratio is read over ten output periods from 11 ns.
       The converter settles sooner: its mirror input is 100 uA and its gate
       resistors are 12.5 kOhm, so the gates follow VB2 within about 8 ns of
       TEST_EN at tt and 12 ns at ss_cold. The run is 39 ns long (it was
       25.5 ns) and simulates two copies, the dividing one and the one
       without LO.
     - divider_mismatch (10 samples at tt); divider_ratio_large at every
       corner
   * - V4
     - ITEST sits about 2 V above ground (two stacked diodes), 0.25 V under
       VCC 2.25 V for whatever feeds it, and the benches fed it from ideal
       sources.
     - medium
     - The diode and follower pair that sets ITEST runs at half its former
       density, which lowers the pin by about 60 mV. The README's port table
       gives the pin's level and the compliance its source needs. The itest
       bench feeds the pin from a pMOS mirror on VCC (two 40 um by 1 um
       sg13_hv_pmos, ideal 100 uA reference) while one divider and
       converter divide a 0.3 Vppd LO, and reads VCC - V(ITEST) and the
       current reaching the pin from 16 to 24 ns. It has no mismatch
       samples, because the same mirror in the divider bench stopped the
       operating point of several samples at tt (doc/failures.rst). At
       ss_cold, with VCC at 2.25 V, the mirror keeps 0.32 V of headroom and
       delivers 97.1 uA. The divider bench keeps ideal sources.
     - itest_headroom and itest_current (itest bench, every corner);
       divider bench (itest_v); README port table
   * - V5
     - At ss_cold with DVDD 1.08 V the converter ran at about 73% of its
       bias, because its pMOS diode needed 0.76 V and left the divider's sink
       in triode, and its output idled at 0.37 V against an inverter
       threshold near 0.54 V.
     - medium
     - The pMOS mirror runs at a third of its former density, and the
       divider's sink for it is 1 um long, so both stay saturated. The
       tail and its diode are 1 um long, and the diode's drain is held
       0.2 V under its gate, at the tail's own drain level, because these
       devices work close to threshold where the drain voltage sets the
       current. The mirror loads are three times wider and the first
       inverter's nMOS is as wide as its pMOS. The tail carries 145 uA at
       ss_cold and 172 uA at tt, and the output idles at 0.45 V against a
       threshold of 0.53 V at ss_cold and at 0.61 V against 0.58 V at tt.
     - divider bench at every corner (ratio, no_lo_edges); transients of one
       converter at ss_cold and tt
   * - V6
     - The divider bench injects ideal 10 uA kicks into every latch up to
       6 ns, inside the vce_max_v window.
     - low
     - The kicks stay in the bench, and vce_max_v is read from 6.5 ns on,
       after they end.
     - divider_vce
   * - W1
     - The frequency rises with VTUNE, so with two bands the coverage rows
       as first planned (the high-capacitance band at VTUNE 1.1 V for
       coverage_low, the other band at 0.1 V for coverage_high) would read
       about 23.2 and 22.9 GHz and fail at every corner.
     - high
     - coverage_low is to read the high-capacitance band at VTUNE 0.1 V and
       coverage_high the other band at 1.1 V, with the bands' overlap as a
       row of its own. The band pin is not built yet.
     - the tune runs of both bands, with the band mode (later work)
   * - W2
     - A detector transfer fitted on sinusoids on VDD reads the real LO up to
       20% high, because the LO's common-mode second harmonic lifts the
       single-ended peaks, and the load coil's 4 to 5 mV DC drop sits
       between the LO and the replica's bases.
     - high
     - The replica's bases take the LO's own DC level from the midpoint of
       two 150 kOhm dividers on LO_P and LO_N, whose filtering leaves the
       second harmonic out, and its collectors sit on DVDD. The transfer is
       fitted once at tt on the detector_char bench, which drives the drawn
       buffer and its load at the buffer's gates with the middle of the
       core's common-mode second harmonic over the corners and band, and
       prints the LO's second-harmonic common mode beside each point.
     - detector_transfer and detector_transfer_0p6 (every corner);
       detector_accuracy and detector_accuracy_typ in the top runs;
       detector_dead
   * - W3
     - Once crav_latch leaves the cells list, signoff finds no subcircuit
       for it in crav_divider's own files, and the divider bench's probes
       built from .control variables are not rewritten to an extraction's
       names.
     - high
     - Not needed while the divider is a schematic. The drawn divider is to
       name both files in its schematic key and write each probe out by
       instance.
     - the drawn divider (later work), its LVS and the divider rows on its
       extraction
   * - W4
     - The varactors' oxide binds at ff with 1.32 V and -40 C (1.6275 V in
       doc/crossings.rst), not at ff_hot, and CI never ran that case.
     - medium
     - A row of our own holds peak_oxide at the ff_hot corner at -40 C, both
       VTUNE ends. The vco bench prints the gate-to-bulk voltage beside the
       figure (gate_bulk_v), and the datasheet gives the reason it is not the
       rated voltage.
     - peak_oxide_cold_fast (vco bench)
   * - W5
     - Each top run had grown to 26 to 38 CPU-minutes, and `.ci/run` to 535
       CPU-minutes on 8 cores.
     - medium
     - The top bench keeps the analog part's trtol, opens its window 8 ns
       sooner, and the noise source steps every 5 ps. The divider's mismatch
       samples carry one dividing copy, and the case without LO runs as a
       divider of its own. The top run at tt with VTUNE 0.6 V took about
       14 CPU-minutes alone when the cuts were measured and 30 on the
       machine of the run at cc3fc22; each cut and its saving is in
       doc/failures.rst.
     - README (CI time); `.ci/run` wall time and CPU-minutes
   * - X1
     - On a 1 ns supply ramp the input pair's collectors follow VCC while
       its bases and tail lag, so Vce reached 2.0 V.
     - high
     - Bias nodes decoupled to VCC, and the tail sink's drain lifted with
       VCC.
     - divider_vce_ramp (ramp bench)
   * - X2
     - A START raised with TEST_EN opens the window before two divided-clock
       edges release the counter's reset, so the code is short.
     - high
     - START at least 4 ns after TEST_EN, stated in the README and
       datasheet.
     - count; count_start_with_test_en (stretch)

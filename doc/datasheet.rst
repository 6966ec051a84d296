CRAV datasheet
==============

CRAV is a 23 GHz LC VCO for IHP SG13G2. A cross-coupled sg13_lv nMOS pair
drives a triple-coupled transformer tank whose two upper modes sit below and
above three times the carrier, so the third harmonic sees a controlled
impedance over the whole band. A common-source buffer drives the LO into the
mixer. In test mode an npn13G2 divide-by-64, a CML-to-CMOS converter and a
16-bit counter turn the frequency into a code that a tester reads serially.

The core (pair, bias mirror, varactors and tank capacitors) is drawn, and
every oscillator figure here is simulated on its extraction, with the coil
leads added in the tank model. The LO buffer is drawn too, and simulated on
its extraction with its coil's leads. The divider, converter and detector
are schematics with estimated wire loads. Unless another run is named, a figure
comes from the sign-off run of ``.ci/run`` on a clean clone at commit
e2b08c9 (``signoff run`` on signoff/crav_core.toml and signoff/crav.toml,
fixed seeds), which ended in SIGNOFF PASS on both.

Corners
-------

=========  =======  ========  ======  ======================
Corner     Process  VDD       Temp.   VCC, res, cap, hbt
=========  =======  ========  ======  ======================
tt         tt       1.2 V     27 C    2.5 V, typical
ss_cold    ss       1.08 V    -40 C   2.25 V, wcs
ff_hot     ff       1.32 V    105 C   2.75 V, bcs
=========  =======  ========  ======  ======================

Seven more crossings of process, supply, temperature and passives are run
outside CI by ``make crossings``, and doc/crossings.rst lists their figures.

Rows
----

Each row is held at every corner named in signoff/crav.limits.toml, and the
table gives its smallest value, the value at tt (both VTUNE ends where the
bench runs two) and its largest, from that run. "extracted core" means the
bench holds the drawn core's extraction with the other blocks as
schematics. Stretch rows gate nothing.

.. include:: rows.rst

Tuning
------

.. image:: tune.png

The band runs from 21.28 to 24.63 GHz at ss_cold, 21.51 to 24.81 GHz at tt
and 21.71 to 24.46 GHz at ff_hot (tune bench), so 22.5 to 23.5 GHz is
covered at every corner with at least 0.79 GHz to spare. The tuning gain
peaks at 5.7 to 5.9 GHz/V and falls to 0.3 to 0.7 GHz/V at the low end of
VTUNE, where the varactors are nearly fully on. The LO swing stays between
0.70 and 1.02 Vppd over the band, lowest at ff_hot and VTUNE 0.1 V.

Every LO figure in this datasheet, the swing here, lo_swing, and the
detector's transfer and accuracy, is taken into the benches' mixer-input
model. On each LO side it is a 1 pF coupling capacitor into 1 kOhm in
parallel with 40 fF to VSS. The buffer's swing depends strongly on this
load. With a lighter input on each side, 50 fF into a 20 fF gate biased
through 2 kOhm, a hand-run copy of the vco deck at tt and VTUNE 1.1 V gave
1.46 Vppd at LO_P and LO_N against 0.91 Vppd with the model (circuit of
233d74e, extracted core and buffer). The tuning range at tt is 14.3%, which meets the 14%
stretch goal.

Tank and modes
--------------

The coils are 300, 315 and 70 pH with couplings K12, K13 and K23 of 0.50,
0.02 and 0.22, each with the Q model of the plan (Q 15 at 23 and 69 GHz),
and with 4.9, 2.85 and 1.1 pH of lead from the drawn core's pins. The two
halves of each coil couple at -0.05 (a single turn, whose halves face each
other with opposite currents), which moves only the common mode. C1 across
the drains is 2.0 um of cap_cmim (about 6 fF), since the drawn drains
already carry about 20 fF a side, and C2 and C3 are 6.1 um each.

The small C1 lifts the lower upper mode to 58 to 62 GHz, with the upper one
at 80 to 88 GHz, so 3f0 sits high on the lower mode's skirt. The modes
bracket 3f0 by at least 6.8% (ff_hot). ``|Z(3f0)|/|Z(f0)|`` at the drains
over the covered band 22.5 to 23.5 GHz is at least 0.71 at tt, 0.61 at
ss_cold and 0.82 at ff_hot (z3_ratio row, at least 0.35), and v3/v1 at the
drains is 12.4% at 23 GHz at tt (make third-harmonic). The pair's gates take
the secondary, so both upper modes are damped with the pair biased (growth
ratio -4.9 to -5.6), and a run forced into the 59 GHz mode returns to the
fundamental at every corner and both VTUNE ends (upper bench).

Note that these figures hold on the extraction only. The bare schematic
core, without the drawn wiring on the drains, puts the lower upper mode at
70 GHz and misses the bracket (doc/failures.rst).

Phase noise
-----------

.. image:: pn_parts.png

The estimate at 1 MHz offset with the carrier at 23 GHz is -103.4 dBc/Hz at
tt, -104.8 dBc/Hz at ss_cold and -101.6 dBc/Hz at ff_hot (pn bench), so the
-100 dBc/Hz limit holds with at least 1.6 dB to spare. ngspice has no
periodic noise analysis, so this is an estimate. The ISF comes from 32
charge injections in transient, and the device noise from .noise at 16
frozen bias points of the cycle. The parts are:

=====================  ======  =======  ======
Part (dBc/Hz)          tt      ss_cold  ff_hot
=====================  ======  =======  ======
tank loss              -108.2  -109.6   -106.9
core devices           -108.6  -109.8   -107.4
VTUNE source, 50 Ohm   -108.9  -109.6   -108.3
tail through pushing   -114.4  -126.2   -108.2
total at 100 kHz       -81.7   -84.7    -78.0
=====================  ======  =======  ======

The tail's noise reaches the carrier through the pushing, which is +0.22
GHz/mA of IREF at tt, -0.07 at ss_cold and +0.42 at ff_hot. The rest is set
by the amplitude, 0.50 V differential peak at the drains at tt, and by the
tuning gain at 23 GHz (5.6 GHz/V at tt). The earlier tank (C1 4.2 um, L1
280 pH) gave 0.07 V more amplitude and an estimate 1.3 to 1.8 dB better
(doc/failures.rst). At 100 kHz the tail's flicker sets the figure at tt and
ff_hot. v3/v1 at the drains at 23 GHz is 12.5% at tt, 9.6% at ss_cold and
15.5% at ff_hot.

.. image:: pn_band.png

The plot and the figures in this paragraph come from ``make pn-band`` at
CORNER=tt and CORNER=ss (pn bench at eleven VTUNE points, extracted core,
the circuit of commit 322f4db). Between 22.5 and 23.5 GHz the worst point is
-101.9 dBc/Hz at 22.63 GHz at tt (VTUNE 0.65 V) and -104.2 dBc/Hz at 22.66
GHz at ss_cold (VTUNE 0.55 V). Over the whole band the worst is -100.0 dBc/Hz
at 21.97 GHz at tt (VTUNE 0.5 V). There the tail's noise through the pushing
gives -102.7 dBc/Hz by itself, with a pushing of 0.85 GHz/mA of IREF. The
pushing falls through zero near 23.2 GHz at tt (VTUNE 0.75 V) and reaches
-0.87 GHz/mA at the top of the band, so the tail part is smallest in the
band's middle and sets the figure towards both ends. v3/v1 at the drains is
12% at 23.16 GHz at tt and 10% at 22.95 GHz at ss_cold.

The figure of merit, -L(1 MHz) + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW),
counts the core's own power, VDD times the tail current (core_bias bench of
signoff/crav_core.toml). The 1 mA reference enters on IREF and is not
counted.

=========  =============  ============  ==========  ========
Corner     L(1 MHz)       Tail current  Core power  FoM
=========  =============  ============  ==========  ========
tt         -103.4 dBc/Hz  3.07 mA       3.68 mW     185.0 dB
ss_cold    -104.8 dBc/Hz  2.68 mA       2.89 mW     187.5 dB
ff_hot     -101.6 dBc/Hz  3.19 mA       4.22 mW     182.6 dB
=========  =============  ============  ==========  ========

What the third harmonic buys
----------------------------

``make third-harmonic`` runs the pn and vco benches on the extracted core
twice, once with the tank as built and once with the tertiary coil cut from
70 to 20 pH. That moves the third mode from about 83 GHz to about 150 GHz,
so 3f0 is no longer bracketed. The vco bench runs at the VTUNE that the pn
search found for 23 GHz. These runs were made with the buffer before its
bias change (commit db735e2) and have not been made again, so their tt
figure differs from the pn bench's above by 0.3 dB.

=============================  ========  ========  ===========  ===========
Figure                         tt built  tt moved  ss_cold      ss_cold
                                                   built        moved
=============================  ========  ========  ===========  ===========
phase noise at 1 MHz (dBc/Hz)  -103.1    -102.9    -104.8       -104.7
carrier (GHz)                  22.99     23.00     23.00        23.00
ISF rms (V/fC)                 0.00413   0.00419   0.00407      0.00411
drain amplitude (V)            0.489     0.487     0.479        0.477
v3/v1 at the drains            0.124     0.146     0.097        0.124
=============================  ========  ========  ===========  ===========

With the third harmonic shaped, the bracket buys 0.2 dB at tt and 0.1 dB at
ss_cold on this estimate. The ISF rms is about 1% smaller as built. Most of
the third harmonic at the drains comes from the lower upper mode near
59 GHz, which stays where it is in both cases, so v3/v1 is 10 to 15% either
way.

Start-up, power and stress
--------------------------

.. image:: startup.png

After a 1 ns supply ramp at ss_cold the oscillation grows from the tank's
own noise and reaches 90% of its amplitude in 2.63 ns, and the tail's gate
settles in 1.52 ns (startup bench). The plot is drawn from the waveform
that the same run wrote.

Core and buffer with their references take 11.0 mW at tt with the test path
off. The test path (divider, converter and their bias) takes 35.1 mW with it
on (power bench at VTUNE 0.6 V, sign-off run at 8fbbdcb, extracted core
and buffer). With it off, VCC draws 1.59 uA in the same run. That current
rises with the LO swing. Hand-run copies of the deck at VTUNE 0.1 and 1.1 V
(37b9cf1), where the swing is smaller, gave 0.98 and 1.06 uA. The test
logic adds 2.05 mW at 420 MHz of divided clock (make sta, the flow's power report
at the typical stdcell corner with vectorless activity), so the test path
takes about 37.1 mW in all. Turning the test path on moves the frequency
by 0.055%. The largest gate-oxide voltage of the pair and varactors is 1.60
V at ff_hot and VTUNE 0.1 V, under the 1.65 V thin-oxide VGS limit of the
IHP SG13G2 process specification (Section 2.1). The fast process binds
cold, so the peak_oxide_cold_fast row runs ff_hot again at -40 C, where a
`signoff sim` of the vco bench gave 1.632 V at VTUNE 0.1 V and 0.989 V at
1.1 V (extracted core and buffer, at 1f7b205).

The process specification rates the thin oxide by gate-to-source voltage
(Section 2.1) and gives no separate gate-to-bulk figure, while the kit's
model cards flag VGB above 1.6 V in their safe-operating-area check. The
gate of the pair and of the varactors peaks on the secondary's crest, when
the channel under it is inverted and held at the source and drain level
(the tail or VTUNE), so the oxide carries the gate-to-channel voltage and
the depletion layer under the channel takes the rest. The vco bench
therefore holds the gate-to-source and gate-to-drain voltages to 1.65 V
and prints the gate-to-bulk peak beside them as gate_bulk_v. That peak is
1.713 V at ff_hot and -40 C with VTUNE 0.1 V, and 1.52 V at ss_cold.

Test path and readout
---------------------

While it divides, the divide-by-64 keeps every npn13G2 at or under 1.30 V
collector-emitter (ss_cold, divider bench, schematic, sign-off run at
8fbbdcb), and it stays there from power-up on. The ramp bench
ramps every supply and reference in 1 ns, once with TEST_EN low and once
with TEST_EN rising with DVDD, and reads at most 1.29 V at tt, 1.22 V at
ss_cold and 1.23 V at ff_hot over the ramp and the 5 ns after it (whole
circuit with the extracted core and buffer, sign-off run at 8fbbdcb).
The input stage's bias nodes are decoupled to VCC and its tail sink's drain
is lifted with VCC, so the pair's bases and emitters follow a fast ramp
along with its collectors. The divider bench reads Vce from 6 ns after
TEST_EN rises, and hand-run copies of its deck read the turn-on before
that, from TEST_EN's rise to 6.5 ns, at 1.20 V or less at the three corners
(37b9cf1). Over ten mismatch samples at tt its ratio stays between 63.990
and 63.997 (sign-off run at 8fbbdcb).

In test mode, with START 4 ns after TEST_EN, the code is within one count
of f x 32 ns / 64 at every corner and both VTUNE ends (top bench, whole
circuit with the extracted core and buffer, RTL in d_cosim). The error
depends on where the window falls between the divided clock's edges, so any
value under one count can occur at any corner. The worst in the sign-off
run at 8fbbdcb was 0.75 (ff_hot, VTUNE 0.1 V), and at tt and VTUNE 0.6 V
the error was 0.10.

START must come at least 4 ns (one REF_CLK cycle) after TEST_EN rises. The
divider starts with TEST_EN. Its first rising output edge came 5.9 to 9.2 ns
after TEST_EN, and the second, which releases the counter's divided-clock
side from reset, 8.3 to 11.8 ns after, the latest at ss_cold and VTUNE 1.1 V
(hand-run copies of the top deck with START and TEST_EN together, circuit of
1e9011e, three corners and both VTUNE ends). The window opens two to three
REF_CLK cycles after START. At ss_cold and VTUNE 1.1 V a START 3 ns after
TEST_EN gave 11 for 12.20 (a hand-run copy of the top deck at 1e9011e), and
a START with TEST_EN gave 10 (the stretch row count_start_with_test_en,
which keeps that misuse in every sign-off run), with nothing to mark the
code as short.

A rising START opens a window of 8 x 2^WSEL REF_CLK cycles (WSEL 9 and up
give 4096). When DONE rises, the MSB of the code is on SDO, and SDO changes
two to three REF_CLK cycles after each falling SCLK edge, so a tester
samples it on 16 rising SCLK edges. SCLK must be low for more than 12 ns
before each rising edge. TEST_EN low returns the logic to idle with DONE
low. The logic bench (Icarus, 88 cases against a reference model) and the
reset test (1296 output bits sampled after reset) meet their rows. The
test logic routes with no violation through the stock OpenROAD flow, with
setup slack 0.299 ns and hold slack 0.067 ns at the slow and fast
stdcell corners with a 5% derate (flow bench).

Amplitude detector
------------------

crav_detector lets a tester read the LO swing at LO_P and LO_N with a DC
voltmeter. Two npn13G2 emitter followers, one on each LO side, share a hold
capacitor and a small sink, so AMP_OUT sits a little under the LO's peaks. A
replica of the same two followers carries no signal. Its bases sit at MID,
the midpoint of two rhigh dividers of about 150 kOhm from LO_P and LO_N, so
AMP_REF follows the LO's own DC level, including the load coil's DC drop,
without loading the LO. The replica's collectors are on DVDD, level with
their bases. With them on VCC, the 1.2 to 1.4 V across each collector
junction drove current out of the bases, which lifted MID by 6 mV at tt and
17 mV at ff_hot (doc/failures.rst). The replica's sink is 1.5 times the
detector's.

==========  ===  ============================================
Pin         Dir  Function
==========  ===  ============================================
AMP_OUT     out  detector output, DC
AMP_REF     out  replica without signal, DC
==========  ===  ============================================

The transfer below reads the LO within 10% for swings of 0.36 to
1.17 Vppd into the benches' mixer-input model, the load and the range that
it was characterised over at the three corners. Another load changes the
swing and the LO's common-mode second harmonic, which lifts each side's
peak, and the error outside that range and load has not been
characterised.

Transfer
~~~~~~~~

The followers conduct only near each side's peak, in pulses far above their
sink current, so the reading is not a fixed fraction of the swing. Two
exponential followers on one node into a fixed sink give

    AMP_OUT - AMP_REF = n Vt ln I0(k Vppd / (4 n Vt)) + n Vt ln r

with I0 the modified Bessel function of order zero, Vt = kT/q at the die
temperature, n = 1, k = 1.1275 and r = 1.6092. Both were fitted once at tt
on the detector_char bench (extracted buffer and load, detector schematic)
and are held at every corner and temperature. r is the replica's offset, the
drawn sink ratio of 1.5 together with its small base-current drop through
the dividers. It shows alone when the drive carries no common mode, so it
was fitted with k on such a run (commit 5255d1d), and it matches the
dead-LO reading at tt (12.2 mV against 12.3 mV). k was then fitted alone
with the drive described below (detector_char at tt, ``signoff sim`` at
730d725). k above 1 is the lift of each side's peaks by the LO's common-mode second harmonic. Fitting k and r
together on that drive put part of the lift into r, and a dead LO, which has
no common mode, then read 0.11 Vppd at ff_hot. The tester knows its
temperature but not the process corner, so the transfer takes the
temperature alone. It is inverted numerically, for example with

    python3 -m crav.detector vppd --amp 0.1339 --temp 27

which prints 0.6 Vppd. A reading at or under n Vt ln r (12.3 mV at 27 C) is a
dead LO and reads 0. The table gives the reading for a few swings.

==========  ========  ========  ========  ========  ========  ========
Temp.       dead LO   0.4 Vppd  0.6 Vppd  0.8 Vppd  1.0 Vppd  1.2 Vppd
==========  ========  ========  ========  ========  ========  ========
-40 C       9.6 mV    87.0 mV   139.1 mV  192.5 mV  246.6 mV  301.1 mV
27 C        12.3 mV   83.1 mV   133.9 mV  186.4 mV  239.8 mV  293.8 mV
105 C       15.5 mV   79.5 mV   128.7 mV  180.2 mV  232.8 mV  286.1 mV
==========  ========  ========  ========  ========  ========  ========

Near zero the reading grows with the square of the swing, so a small offset
reads as a sizeable swing. 3 mV over the dead-LO level reads about
0.06 Vppd at 27 C.

The detector_char bench drives the drawn buffer at its gates with 23 GHz
sines in six steps and loads LO_P and LO_N with the load coil, the detector
and the mixer-input model. The core's drains carry a common-mode second
harmonic that lifts each LO side's peak. A hand-run copy of the vco deck
gave 0.23 times the differential drain peak at tt and VTUNE 0.6 V and 0.11
at ff_hot and VTUNE 0.1 V, leading by about 19 degrees, and the drive
carries the middle of that range, 0.17, so the LO's second-harmonic common
mode is 20 to 61 mV over the steps. Each step's Vppd is inferred through
the transfer. At tt the steps give 0.40 to 1.17 Vppd, at ss_cold 0.39 to
1.13 Vppd and at ff_hot 0.36 to 1.05 Vppd, because the buffer's gain moves
with the corner. The error at 0.6 Vppd is interpolated between the two steps around it. The
runs below were made with ``signoff sim`` at 730d725.

============================  =========  =========  =========  ==========================
Figure                        tt         ss_cold    ff_hot     Run and view
============================  =========  =========  =========  ==========================
detector_transfer, worst      2.75 %     2.44 %     7.91 %     detector_char, extracted
                                                               buffer
detector_transfer_0p6         1.17 %     1.14 %     5.76 %     detector_char, extracted
                                                               buffer
detector_dead                 0 Vppd     0 Vppd     0 Vppd     detector, extracted core
                                                               and buffer
detector_accuracy_typ         2.42 %                           top at VTUNE 0.6 V, extracted
                                                               core and buffer
detector_accuracy             5.44 %                7.59 %     top at VTUNE 1.1 V (tt) and
                                                               0.1 V (ff_hot), extracted
                                                               core and buffer
============================  =========  =========  =========  ==========================

The detector is a schematic in every one of these runs. At ff_hot every step
reads low, by 7.9% at 0.36 Vppd and 2.8% at 1.05 Vppd, so that corner has
the least margin. With IREF off, AMP_OUT - AMP_REF was 12.2 mV at tt,
9.5 mV at ss_cold and 15.2 mV at ff_hot, each just under that
temperature's dead-LO level. The detector_accuracy row scores the same
transfer in the top bench's runs at both VTUNE ends and every corner, which
it was never fitted on, against the LO's max - min over the counting
window. The three top runs above were made at f1bbd3d, whose circuit and
decks are those of this transfer, and their AMP_OUT - AMP_REF was read
again through it. At tt and VTUNE 0.6 V the LO was 1.0015 Vppd and the
transfer reads 1.0257 Vppd, at tt and VTUNE 1.1 V 0.8250 against 0.8699
Vppd, and at ff_hot and VTUNE 0.1 V 0.8180 against 0.7559 Vppd. The
followers see each side's peak, which the LO's common mode lifts by about
20% of a quarter of the swing at tt and VTUNE 0.6 V but only 7 to 8% at
ff_hot and VTUNE 0.1 V (doc/failures.rst). A transfer fitted at the middle
of that range keeps both within 10%, with the least margin at ff_hot and
VTUNE 0.1 V. The other top runs of the row were not made before the
sign-off run.

The one gain used before (G = 4.51, fitted on the top runs at 0.79 Vppd and
more) read about 16% low at 0.6 Vppd at tt, because the followers' shortfall
from the peak is an offset that grows with temperature, not a share of the
swing.

The detector is enabled by TEST_EN with the rest of the test path. Its bias
comes from DVDD, the followers' collectors sit on VCC so that the LO's
peaks, about 0.3 V above DVDD, never forward-bias a collector, and the
replica's collectors sit on DVDD. Simulated alone on an ideal LO with the
collectors on DVDD, it drew about 24 uA at tt, 12 uA at ss_cold and 42 uA
at ff_hot (the sinks set the current), and the power bench counts it in
test_path_mw. With TEST_EN low the bias and sinks are off, the followers'
emitters rise to the LO's peaks and stop, and nothing more is drawn.

An .ac run of the detector alone at 23 GHz, biased on at the LO's DC level
(a hand-run deck at 49733cd, schematic), puts 4.7 fF on each LO side at tt,
5.3 fF at ss_cold and 4.2 fF at ff_hot, so the 5 fF budget is exceeded at
ss_cold. The replica's dividers add 0.36 to 0.44 fF of that, and 35 to
77 uS of conductance, since the short rhigh piece at each LO pin reaches AC
ground through the long piece's capacitance. With the dividers in place the
vco bench gave lo_swing 0.80 to 0.96 Vppd over the three corners and both
VTUNE ends, lowest at ff_hot and VTUNE 0.1 V (``signoff sim`` at 49733cd,
extracted core and buffer), against 0.79 V there in the sign-off run at
59d0396.
In the top bench TEST_EN rises 12.2 ns before the counting window opens,
and AMP_OUT - AMP_REF has settled to within 0.5 mV by then (hand-run copies
of the top deck at 1e9011e).

The Verilog-A model has no AMP_OUT or AMP_REF pins, so that its benches and
records keep their netlists. A model user takes the reading from the
model's LO Vppd through the same transfer at the same temperature
(``crav.detector.reading``).

Code against frequency
----------------------

.. image:: codes.png

``make model-records CORNER=tt`` drives the counter RTL in d_cosim with the
model's f/64 tone at five VTUNE points for every WSEL, 80 runs in all, with
the model's LO held off so that the time step follows the 360 MHz tone. All
80 runs raised DONE, and every code is within 0.82 of f x T / 64 (model,
records in doc/records/code_tt.csv, made with the buffer as built). The
same command writes the tuning curve at 101 VTUNE points to
doc/records/tuning_tt.csv. Records at ss_cold
and ff_hot have not been made.

Model
-----

model/crav_vco.va is a continuous-time Verilog-A model compiled by
OpenVAF. Its phase is the integral of 2 pi f(VTUNE), LO_P and LO_N carry A
cos(phase) about their common mode, a tone at f/64 drives DIV_CLK through an
XSPICE bridge in the bench, and it draws the measured supply current from
VDD. f(VTUNE) is a shape-preserving cubic through six knots at VTUNE 0.1,
0.3, 0.5, 0.7, 0.9 and 1.1 V, each from a vco block run on the extracted
core at the corner being judged, and the amplitude and current come from the
same runs. The model bench (crav/model.py) then runs the core and the model
at 0.2, 0.4, 0.6, 0.8 and 1.0 V, between the knots.

=========  ============  ==========  ==========  ==========  ==========
Corner     f error (%)   f_min       f_max       LO          Supply
=========  ============  ==========  ==========  ==========  ==========
tt         0.19          21.49 GHz   24.77 GHz   0.85 Vppd   9.47 mA
ss_cold    0.12          21.26 GHz   24.59 GHz   0.84 Vppd   8.82 mA
ff_hot     0.15          21.69 GHz   24.42 GHz   0.71 Vppd   9.87 mA
=========  ============  ==========  ==========  ==========  ==========

The planted fault tank_coil_key types the secondary coil as 415 pH in place
of 315 pH. The model's band then falls, and model_coverage_high fails.

Drawn core
----------

.. image:: layout.png

The core is 11.40 um by 100.85 um (1150 um2) and is drawn by
layout/crav_core.tcl from the kit's Magic device generators. The pair is
interdigitated with a dummy at each end, the reference, the buffer's copy
and the tail share a common centroid, and the varactors and capacitors are
mirrored about the vertical axis. The coil pins sit on the core's edge
beside their capacitors. DRC is clean and LVS matches (signoff run on
signoff/crav_core.toml). The extraction puts 19.4 fF of wiring on each
drain and 26.5 fF on each secondary pin (the netlist that ``make pn-band``
simulated), against C1's 6 fF. The picture is drawn by layout/plot_core.py
from the GDS, turned so that the core's length runs across the page with its
VSS end on the left.

Drawn buffer
------------

.. image:: layout_buffer.png

The LO buffer is 12.00 um by 53.4 um and is drawn by layout/crav_buffer.tcl
with the same helpers as the core (layout/crav_draw.tcl). Its pair is
interdigitated with end dummies, and its bias leg, the 40 fF coupling
capacitors (4.4 by 6.0 um), the 20 kOhm gate resistors and the 6.0 um
centring capacitor sit beside it. The load coil stays outside as a lumped
coil in crav_buffer_load, with the lead of the LO pins in series. signoff
run on signoff/crav_buffer.toml checks DRC, LVS, the area and each side's
drain current with IBUF at 125 uA (2.38 / 2.12 / 2.60 mA at tt / ss_cold /
ff_hot). Drawn, each gate carries about 15 fF of wiring and each drain about
18 fF, which took lo_vppd down to 0.64 V at ff_hot with the first layout;
larger coupling capacitors and a smaller centring capacitor brought it back
(doc/failures.rst). Every bench of signoff/crav.toml simulates the
buffer's extraction, except the pn bench, which simulates the extracted core
with the buffer's schematic, because a script bench is given the extraction
of one cell only.

Plots
-----

tune.png, pn_parts.png and startup.png are drawn by ``python3 -m crav.plot``
from the sign-off run's folder, pn_band.png by ``python3 -m crav.plot band``
from the pn-band runs and codes.png by ``python3 -m crav.plot codes`` from
the code record, all through ``make datasheet``. rows.rst
is written by ``python3 -m crav.datasheet`` from the sign-off run's
values.csv files.

Design failures
===============

Each entry is a design point or circuit that failed in simulation here, with
its cause and the fix that followed. Figures name the run that gave them.

LO buffer load centred too high
-------------------------------

The first buffer load (500 pH differential with 25 fF of cap_cmim across it)
peaked at 28 GHz in an .ac of the buffer alone, driven at its gates and loaded
by the mixer-input model and 30 fF for the divider's input, at tt. The loads
had been underestimated. The centring capacitor was raised to 55 fF, which put
the peak at 23 GHz in the same run.

LO buffer swing too large for thin-oxide drains
-----------------------------------------------

With 2 mA a side and 60 fF input coupling, the same stand-alone run gave
2.9 Vppd at the mixer input, so each drain would peak near 1.95 V. The
coupling was cut to 30 fF and the pair to 1.5 mA a side, which gave 2.0 Vppd
for 0.5 V of drain swing and 1.2 Vppd for 0.3 V.

Tank: the starting point let the upper mode win
-----------------------------------------------

The starting point of the plan (L1, L2, L3 = 300, 210, 117 pH, K12, K13, K23
= 0.7, 0.2, 0.1, C1 43 fF, C2 190 fF) gave, in the coupled-tank model with the
pair on the drains, a growth rate of 5.2e10 /s for the 65 GHz mode against
1.2e10 /s for the fundamental. The pair's gates were moved to the secondary
(S_P, S_N). At the fundamental the secondary moves with the primary, so the
pair still starts, while at both upper modes it swings against the primary and
the pair damps them. The modes bench now prints growth_ratio near -3.

Tank: tuning through C2 lost the bracket
----------------------------------------

With the same coils tuned over 13% through C2, the lower upper mode stayed at
64 to 66 GHz while 3f0 ran from 64.5 to 73.5 GHz, so the bracket went to -2%
at the low end of the band. New coils (280, 315, 70 pH, K 0.50, 0.02, 0.22)
place the upper modes near 52 and 82 GHz, which bracket 3f0 by 9% or more at
every corner (modes bench, schematic).

Tank: candidates rejected on z3_ratio
-------------------------------------

A candidate at 311, 306, 115 pH (K 0.51, 0.03, 0.20) held the bracket, but 3f0
ran into the lower upper mode and z3_ratio went from 1 to 7 over the band.
Another, with L1 at 440 pH, bracketed by 26% with modes at 48 and 136 GHz, and
its 48 GHz peak stood 3 to 4.6 times above the fundamental's. Both were
rejected in `make tank` and the modes bench.

Core: first pair too small to start
-----------------------------------

The first pair (8 um) ran at Vgs 0.91 V with a gm of 5.2 mS and pushed the
tail into triode (Vds 0.29 V), so the fundamental did not grow for VTUNE up to
1.0 V in the vco bench at tt. The pair went to 32 um and the tail to 26 um.

Core: band low after the pair moved to the secondary
----------------------------------------------------

The pair's gate capacitance on the secondary was larger than estimated, and
C2 at 7.7 um put the small-signal band at 20.0 to 22.9 GHz. C2 went through
5.8 um and 7 um to 6.7 um, which gave 21.44 to 24.72 GHz in the tune bench at
tt.

Modes bench: no crossing for the weak third mode
------------------------------------------------

With K13 at 0.02 the third mode makes no zero crossing of Im(Y) at the
drains, and the first post-processing reported no upper mode. Modes are now
read from the tallest peak on the drain, secondary or tertiary curve, and
where Im(Y) does not cross, the growth rate comes from the half-power width
with the sign of Re(Y).

LO buffer load below the band's low end
---------------------------------------

Loaded by the real tank, the buffer passed only about half the drain swing at
21 GHz, and lo_vppd at VTUNE 0.1 was 0.42 to 0.53 V at the three corners
(vco bench, schematic). The centring capacitor went from 6 um to 7 um, which
gave 0.84 and 0.70 Vppd at VTUNE 0.1 and 1.1 at tt.

Divider: bias helper overshoot
------------------------------

A follower helper inside the ITEST mirror loop, driving about 5 pF of sink
gates, overshot and rang for 10 ns. The currents ran 60% high and the input
pair reached a Vce of 1.63 V in the divider bench. The helper now runs open
loop from two stacked diodes at the same current density, and ITEST rests on
those diodes while TEST_EN is low.

Divider: input pair too close to 1.5 V
--------------------------------------

With the input bias 0.55 V under VCC, the off input transistor sat at Vbe plus
0.55 V, close to 1.5 V at ss_cold. The input bias was moved to 0.35 V under
VCC.

Converter: slow bias recovery moved the ratio
---------------------------------------------

The converter's 50 uA bias recharged its input coupling slowly, so its delay
drifted by about 100 ps and the divider bench read a ratio of 62.6. The bias is
now mirrored up four times, the coupling is smaller, and the ratio is measured
from 12 ns. A drift of tens of ps remains, which leaves the ratio at 63.98 at
tt.

Divider: slow turn-off
----------------------

A single weak-pull-up inverter driving the large switch gate took more than
2 ns, so the divider stayed on after TEST_EN fell. A small level-shifting
inverter is now followed by a CMOS buffer on VCC.

Start-up bench: bias never settled
----------------------------------

The tail gate (the IREF node) carries a 2f0 ripple of 43 mVpp, 4.7% at
ss_cold, so a raw 2% band was never held and t_bias_ns read 30 ns. The bench
now judges a 1 ns moving average of the node.

Phase noise: tail flicker through pushing
-----------------------------------------

The first phase-noise estimate at tt gave -91.7 dBc/Hz, with the tail part at
-92.0 dBc/Hz and every other part near -107 dBc/Hz. The pushing was
1.32 GHz/mA of IREF, and the tail current's noise at 1 MHz, 313 pA/sqrt(Hz), was
mostly flicker from the 2 um by 0.13 um IREF diode. The diode and tail were
lengthened to 0.3 um with 4.6 times the area (4 um and 52 um wide), and the
buffer pair widened to 28 um to keep its current at the lower IREF voltage.
The estimate became -98.7 dBc/Hz, with the tail part at -100.6 dBc/Hz and a
pushing of 0.75 GHz/mA (pn bench at tt, schematic). This is the first of the
attempts on the phase_noise row.

The second attempt widened the tail to 72 um (about 4 mA). The estimate at tt
was -98.9 dBc/Hz, with the tail part at -99.8 dBc/Hz, but the pushing had
changed sign (-0.83 GHz/mA), so it crosses zero between the two tail
currents.

The third attempt set the tail to 62 um (about 3.4 mA) and the buffer's
centring capacitor to 6.3 um, after the wider buffer pair had moved its load
resonance down. The pn bench gave -103.7 dBc/Hz at tt and -101.9 dBc/Hz at
ff_hot, but -94.4 dBc/Hz at ss_cold, where the pushing is -1.52 GHz/mA and the
tail part is -94.7 dBc/Hz (schematic). The zero of the pushing moves with the
corner, so a fixed tail current cannot hold it. The phase_noise row stays
open at ss_cold. What remains to try is a tail current that follows the
amplitude (an amplitude loop), or varactors biased where their mean
capacitance depends less on the swing.

Phase noise: the buffer's own bias leg changed nothing at ss_cold
-----------------------------------------------------------------

The LO buffer took its gate bias from the IREF node, so any change to the
reference diode moved the buffer current. The core now sinks IBUF (125 uA)
through a copy of the diode, and the buffer mirrors it into a diode with one
finger of its pair. At the same time the estimate began to read the tail's
noise and current at all 16 bias points and to use the cycle mean of the noise
amplitude over the mean current. The pn bench at ss_cold (schematic) gave
-94.6 dBc/Hz, with tank -112.3, devices -110.9, VTUNE source -111.2 and tail
-94.9 dBc/Hz, and the same pushing as before (-1.48 GHz/mA). The tail's noise
was 239 pA/sqrt(Hz) on 3.50 mA, almost all of it the diode's flicker.

Phase noise: degenerated mirror, varactor oxide over the limit
--------------------------------------------------------------

IREF went to 1 mA, the diode to 32 um by 0.6 um, the tail to 124 um by 0.6 um,
and every leg of the mirror got 0.1 V of rppd in its source. The pn bench at
ss_cold (schematic) gave -103.4 dBc/Hz, with tank -112.9, devices -111.4,
VTUNE source -111.8 and tail -105.8 dBc/Hz. The tail's noise fell to
50 pA/sqrt(Hz) on 3.61 mA and the pushing to -0.52 GHz/mA.

The tail now held 3.8 mA at ff_hot as well, and the vco bench read
peak_oxide_v = 1.70 V at ff_hot and VTUNE 0.1 V, on the varactors. At that
corner the oxide follows the tail current closely (1.60 V with IREF at
0.8 mA), while lo_vppd falls with it (0.57 V at 0.8 mA). The tail was cut to
104 um with a nominal 3.25 mA, the degeneration raised to 0.2 V to win back
the tail's noise, and the buffer's centring capacitor went from 6.3 um to
6.7 um to lift the LO at the bottom of the band. The vco bench then gave
1.61 V at ff_hot and a lowest lo_vppd of 0.73 V (ff_hot, VTUNE 0.1 V). The pn
bench at ss_cold gave -104.3 dBc/Hz, with tank -110.8, devices -110.0, VTUNE
source -110.2 and tail -110.5 dBc/Hz (2.95 mA, 29 pA/sqrt(Hz),
-0.43 GHz/mA). At tt it gave -103.9 dBc/Hz and at ff_hot -102.0 dBc/Hz, where
tank and devices now lead, because the amplitude is held down for the oxide.

Phase noise: a tail leg switched by VTUNE, not adopted
------------------------------------------------------

With the tail cut for the oxide, ff_hot kept only 2 dB on the schematic, and
only more amplitude could help there. A leg of 52 um behind a 20 um switch
with its gate on VTUNE was tried, adding up to 1.6 mA to the tail as VTUNE
rises past about 0.5 V, where the oxide no longer binds. The pn bench
(schematic) gave -104.9 dBc/Hz at ss_cold, -105.1 at tt and -104.9 at
ff_hot, but the tuning range at tt fell from 13.9% to 12.6% and the tuning
gain at ss_cold flattened above VTUNE 0.9 V. The leg was left out, because
the drawn core without it already keeps 3 dB at ff_hot (next note) and the
leg would make the tail current, and so the amplitude, a function of the
tuning voltage.

Drawn core: the band fell 6.5% with the extracted wiring
--------------------------------------------------------

The first extraction of the drawn core put about 20 fF on each drain (14 fF
of it to TAIL) and 27 fF on each secondary pin, against the 3 fF that the
schematic had estimated. The tune bench at ss_cold on the extracted core gave
20.01 to 22.48 GHz, so coverage_high failed by 1 GHz. C1 went from 4.8 um to
4.2 um and C2 from 6.7 um to 5.8 um, which took the wiring back out of the
tank. The tune bench then gave 21.42 to 24.51 GHz at tt and 21.64 to
24.25 GHz at ff_hot, and the vco bench gave 21.08 to 24.11 GHz at ss_cold
with C2 at 5.9 um (extracted core, leads included). The pn bench on the
same core gave -104.4 dBc/Hz at tt, -104.95 at ss_cold and -103.06 at
ff_hot.

Top bench: time step too small in the divider's input stage
-----------------------------------------------------------

In the sign-off run of ``.ci/run`` on the extracted core (commit 49655c5),
the top bench at tt and VTUNE 0.6 V stopped at 49.58 ns with ngspice's
"timestep too small" on the divider's input npn13G2 (xdut.xdivider.xin_p),
inside the counting window. DONE never rose and function_typ had no figure.
The same bench and corner had passed an hour earlier with 0.3 pH less lead
on L1 and 0.4 pH less on L2 (code 11 against 11.14 expected, make count).
A second run with the largest time step at 3 ps instead of 2 ps stopped at
the same instant on the same device, so the step is not the cause, and that
change was not kept. The cause is not found yet. The other six top runs of
the same sign-off run finished and met the count row.

Fix tried: the solver's relative tolerance halved. With ``.options
method=gear reltol=5e-5`` in place of ``reltol=1e-4``, a run of the same
point cut at 52 ns went past 49.58 ns without a stop, at about the same
time per nanosecond (28 s against 27 s). The bench keeps that tolerance; the
sign-off run that follows it is the check of all seven top runs.

The sign-off run with that tolerance (commit db7db79) then finished six of
the seven top runs and met the count row in each (function_typ 0.14 at tt,
VTUNE 0.6 V), but the run at ff_hot and VTUNE 1.1 V was still going after
the bench's 45 minutes, and ``.ci/run`` took 64 minutes. The same run had
taken 40 minutes with the looser tolerance. The bench's time-out is now 75
minutes. The runs average about 0.18 ps a step, so neither the 2 ps step
limit nor the saved nodes (the LO pair, DONE and COUNT) are what the time
goes into.

Cause. The run of commit 49655c5 at tt and VTUNE 0.6 V was repeated with the
input stage's nodes saved, and stopped again at 49.58 ns on xin_p. Two things
meet there. First, the input pair saturates at every LO peak: its bases sit
at VCC - 0.35 V, the level of the on collector, and the LO lifts the on base
0.2 V higher while the collector falls 0.75 V (the tail's capacitance lets
the pair draw peaks of about twice its 1.6 mA). The base-collector junction
of xin_p then reached 0.54 V forward on each LO peak after 30 ns. Second, the
tank noise source sets a breakpoint every 1 ps, and after each the solver
restarts at first order with a tenth of the gap. The stop came on such a
breakpoint (49.580 ns) near an LO peak, with the base-collector junction at
0.5 V. The same breakpoints explain the run time: 69 230 steps in the first
12 ns, 0.17 ps each on average, where the same deck with a 5 fC kick in place
of the noise took 36 384 steps (3 min 22 s against 5 min). About 80% of the
solver's time is device evaluation, so the step count is the lever.

Fix: the top bench's noise steps every 5 ps (white to 100 GHz still), and
the bench is back at ``reltol=1e-4``. START rises at 17 ns, when the counter
is ready for it, so the window opens at 28 ns in place of 32. A run at tt and
VTUNE 0.6 V then took 18 minutes to DONE at 72 ns (code 11, count_error
0.19), against 30 minutes in the clean-clone run at e2b08c9.

The saturation is mended in the circuit. A 143 Ohm rsil (Xin_rtail) now
sits between the pair's emitters and the input sink, whose drain
capacitance had held the emitters still at 2f0. In a deck of the input
stage and its followers alone at tt, driven with 1.04 Vppd at 23 GHz, the
base-collector junction's peak fell from 0.40 V to 0.21 V forward and the
first clock's swing rose by a fifth (0.120 to 0.145 V). The divider bench
then gave vce_max_v 1.216 / 1.291 / 1.134 V at tt / ss_cold / ff_hot.

Flow: clock groups removed the crossing bounds
----------------------------------------------

The first SDC of the test logic set REF_CLK, DIV_CLK and SCLK as
asynchronous clock groups and bounded each crossing with a maximum delay.
On the routed design, OpenSTA then reported "No paths found" from the
window register to the first DIV_CLK synchroniser stage, because the clock
groups drop the maximum delay as well. The SDC now sets no groups. Each
crossing gets ``set_max_delay -ignore_clock_latency`` of one receiving
period and a hold false path. The platform also reads ABC's clock period
from a literal ``-period`` in the SDC, and a period given through a Tcl
variable read as 0, so flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS itself.

Third harmonic: the bracket showed no phase-noise benefit
---------------------------------------------------------

``make third-harmonic CORNER=tt`` compared the tank as built with the same
core and a 20 pH tertiary coil, which moves the third mode from 82 to about
150 GHz. On the schematic the pn estimate gave -103.7 dBc/Hz as built and
-104.7 with the mode moved, with ISF rms 0.00401 and 0.00384 V/fC and v3/v1
of 2.4% and 2.6%. The estimate shows no benefit from bracketing 3f0 at tt.
The cause is not found yet. The third harmonic at the drains is small in
both cases (``|Z(3f0)|/|Z(f0)|`` is 0.17 as built). The tank is unchanged.

Model records: the LO on stalled the d_cosim runs
-------------------------------------------------

With the model's LO outputs on, a code run at WSEL 2 printed "XSPICE time is
behind vtime" at about 162 ns and then went on in ever smaller steps. It
looks as if d_cosim cannot step back after ngspice rejects a time step. The
code runs of ``make model-records`` now hold the LO off (lo_on = 0) at every
WSEL, so the step follows the 360 MHz tone, and a run that prints that line
is stopped and recorded as a failed row.

Tank: third-harmonic shaping inert with C1 at 4.2 um
----------------------------------------------------

With C1 at 4.2 um (about 27 fF) across drains that already carry about
20 fF a side, the lower upper mode sat near 50 GHz and 3f0 fell on its
far skirt. The modes bench on the extracted core (280, 315, 70 pH, K 0.50,
0.02, 0.22) gave z3_ratio over the covered band of 0.22 at tt, 0.19 at
ss_cold and 0.27 at ff_hot against 0.35, and the vco bench gave v3/v1 of
5.3% at 23.25 GHz (tt, VTUNE 0.8 V). The capacitance on the drains was cut
to lift that mode towards 3f0, while the fundamental's capacitance stayed on
the secondary (next note).

Tank: C1 at 2.2 um with the old primary cost LO swing
-----------------------------------------------------

C1 at 2.2 um and C2 at 6.2 um, with the coils unchanged and the leads of
that drawing (D 4.8 um, S 2.8 um), moved the lower upper mode to 59.5 to
61.3 GHz. On the core drawn and extracted with those sizes the modes bench
gave z3_ratio of 0.79, 0.66 and 0.92 (tt, ss_cold, ff_hot), margins of 6.2%,
7.0% and 5.4% and growth_ratio near -5.1, and the vco bench gave v3/v1 of
13.3% at 23.37 GHz at tt. But the drains' impedance at f0 fell by about
18%. Near 23 GHz at tt lo_vppd went from 0.96 V to 0.76 V, and at ff_hot,
VTUNE 0.1 V it came to 0.63 V against the 0.6 V row, so the point was
rejected. L1 went from 280 to 300 pH, which wins back about 9% of the drain
impedance, and C1 to 2.0 um to keep the mode near 59 GHz.

Drawn core: C2 at 6.15 um came out unconnected
----------------------------------------------

With ``c2_side`` at 6.15 um in the core's layout script, the extraction
left C2's top plate on a net of its own instead of S_P. The operating point
then failed in the vco bench, and the modes bench put f0 at 26 to 32 GHz.
C2 is 6.1 um, which the script connects, like the 5.8 um and 6.2 um sides
before it.

Tank: the bare schematic misses the bracket at the new point
------------------------------------------------------------

The schematic core has none of the drawn wiring, about 20 fF on each drain.
With C1 at 2.0 um and L1 at 300 pH the modes bench on the schematic at tt put
the lower upper mode at 70 GHz, above 3f0 at the bottom of the band, and
gave a bracket margin of -3.7%. On the core drawn and extracted with the same
sizes the mode sits at 59 GHz and the margin is 7.5% at tt, 8.3% at ss_cold
and 6.8% at ff_hot. The point is sized for the drawn core, so the tank's
rows must be read on the extraction and never on the bare schematic.

Tank: the shaping cost phase noise
----------------------------------

With the tank shaping the third harmonic (C1 2.0 um, L1 300 pH, commit
2fba1f2), the pn bench on the extracted core (``signoff sim`` at tt, ss_cold
and ff_hot) gave -103.1, -104.8 and -101.3 dBc/Hz at 23 GHz, against -104.4,
-104.9 and -103.1 in the sign-off run at 2aa19a2. The row still holds, but
with 1.3 dB to spare at ff_hot where the plan asks for 2 dB. The drain
amplitude fell from 0.56 to 0.49 V at tt, because the smaller C1 and the
lower upper mode near 59 GHz take impedance from the fundamental at the
drains (tank Rp 220 Ohm against 233 Ohm), and the tank and device parts rose
with it. The flat top that the third harmonic gives (v3/v1 of 13.7% at
23.16 GHz at tt) does not make up for that in the estimate. Not fixed yet.
The lever is amplitude (entries below).

Amplitude: thick-oxide varactors did not oscillate
--------------------------------------------------

The HV-NMOS of the IHP SG13G2 process specification (Section 2.4) takes a
VGS of 3.3 V for a gate length of 0.6 um or more, so thick-oxide varactors
would lift the oxide cap on the secondary. With sg13_hv_nmos varactors of
48 um x 0.6 um in 4 fingers a side, the vco bench at ff_hot on the schematic
core gave no oscillation at VTUNE 0.1 V (1.6 mV of drain swing) and
0.29 Vppd at the LO at VTUNE 1.1 V, against 0.62 Vppd with the thin-oxide
varactors. The cause is the kit's model. Unlike sg13_lv_nmos, the
sg13_hv_nmos model keeps its gate resistance (rshg 20, rgo 35) and its bulk
resistance (0.002 ng/w) outside the RF mode, and a 23 GHz .ac of one device
at tt gave a Q of 2 to 5 at every VTUNE for 1 to 80 fingers, against 42 to
200 for the thin-oxide varactor. Its oxide capacitance is also 2.4 times
lower. The varactors stay thin oxide.

Amplitude: varactors on the drains swung harder, not less
---------------------------------------------------------

The drains swing about 0.7 times the secondary (0.30 V against 0.41 V peak a
side at ff_hot, VTUNE 0.1 V, schematic core), so the varactors were moved to
D_P and D_N as a lower-swing tap, with the tail raised to 140 um (rppd
35 um). With 40 um a side the vco bench at ff_hot on the schematic gave
20.57 to 24.71 GHz and a peak oxide of 1.70 V at VTUNE 0.1 V. With 30 um a
side and C2 cut to 4.6 um x 4.6 um the band was 22.71 to 26.97 GHz, but
the drains then swung 0.61 V peak a side against 0.46 V on the secondary,
so the varactors' oxide reached about 1.83 V (1.32 V + 0.61 V - 0.1 V). The
bench's oxide figure still read the secondary there, so the drain swing was
taken from the same run's differential peak. Moving the tuning capacitance
onto the primary moves the fundamental's swing there with it, so the drains
are no lower-swing tap once they carry the varactors. The varactors stay
on the secondary.

Phase noise: the core as built at VTUNE 0.6 V on the schematic
--------------------------------------------------------------

The extracted core reads 23 GHz near VTUNE 0.6 V, so the schematic core
was compared there (pn bench at a fixed VTUNE, tt, schematic core). The
core as built gave -100.0 dBc/Hz at 23.86 GHz (tank -106.1, devices -106.7,
VTUNE source -108.5, tail -104.0), with 5.9 GHz/V of tuning gain and a
pushing of +0.73 GHz/mA, so the phase_noise row failed by a hair there. On
the schematic that VTUNE sits in the nMOS varactors' step, where they are
lossy (Rp 237 Ohm) and the pushing is large. The extracted core at 23 GHz
gave -104.4 dBc/Hz in the sign-off run at 2aa19a2, so this is a schematic
figure at a point off the sign-off frequency, and nothing was changed for it.

Phase noise: a pMOS bank straightened the curve but missed -106 dBc/Hz
----------------------------------------------------------------------

Half of each nMOS varactor was kept and a thin-oxide pMOS bank in
accumulation was added beside it, with C2 cut from 5.8 um to 5.4 um a side:

.. code-block:: spice

   XMvp VTUNE S_P VTUNE VSS sg13_lv_nmos w=10u l=0.5u ng=10 as=1.95p ad=1.95p ps=14.4u pd=14.4u
   XMvn VTUNE S_N VTUNE VSS sg13_lv_nmos w=10u l=0.5u ng=10 as=1.95p ad=1.95p ps=14.4u pd=14.4u
   XMap VTUNE S_P VTUNE VTUNE sg13_lv_pmos w=14u l=0.5u ng=14 as=2.75p ad=2.75p ps=20.2u pd=20.2u
   XMan VTUNE S_N VTUNE VTUNE sg13_lv_pmos w=14u l=0.5u ng=14 as=2.75p ad=2.75p ps=20.2u pd=20.2u
   XC2 S_P S_N cap_cmim w=5.4u l=5.4u

The pMOS bank's well sits on VTUNE, so its capacitance falls over VTUNE 0 to
0.7 V, while the nMOS bank steps near 0.8 V. Together they act like two
banks at different DC levels with no resistor on any terminal. Every figure
below is from the schematic core. The pn bench ran at a fixed VTUNE of
0.6 V, where the extracted core sits near 23 GHz.

=====================  =============  =============  =============
Figure                 tt             ss_cold        ff_hot
=====================  =============  =============  =============
pn at VTUNE 0.6 V      -104.7         -104.5         -103.8
tank loss              -109.8         -111.6         -108.3
core devices           -109.4         -110.8         -108.3
VTUNE source, 50 Ohm   -109.7         -112.7         -109.1
tail through pushing   -121.1         -108.3         -123.4
carrier                24.88 GHz      25.31 GHz      24.23 GHz
tuning gain            5.10 GHz/V     4.09 GHz/V     4.83 GHz/V
band (VTUNE 0.1, 1.1)  22.88, 26.59   23.03, 26.33   22.76, 26.54
varactor oxide at 0.1  1.51           1.38           1.64
pair oxide (0.1, 1.1)  1.02, 1.13     1.06, 1.20     0.98, 1.05
LO (VTUNE 0.1, 1.1)    1.01, 0.72     0.88, 0.69     0.94, 0.74
tail current           3.15 mA        3.01 mA        3.24 mA
=====================  =============  =============  =============

Phase noise is in dBc/Hz, the LO in Vppd and the oxide in V. The band, the
oxide and the LO come from the vco bench. At tt the tune bench gave the same
band with a largest step of 5.3 GHz/V, against 22.71 to 26.73 GHz and
6.9 GHz/V for the core as built. At the same VTUNE the core as built gave
-100.0 dBc/Hz at tt (entry above) and -102.6 at ff_hot, so the candidate is
better by 4.7 and 1.2 dB, but the stretch row's -106 dBc/Hz is missed at
every corner. The amplitude rose only 1.4 dB at tt (0.63 against 0.54 V
differential peak), because the varactor oxide at ff_hot and VTUNE 0.1 V
is already at 1.64 V, so the tail cannot grow. The tuning gain near the
23 GHz point is still about 5 GHz/V, not 3.5. The band's low end moved by
+0.17, +0.58 and -0.14 GHz at tt, ss_cold and ff_hot against the core as
built, which would put the extracted f_min between 21.5 and 21.7 GHz, still
2% or more below 22.5 GHz. A first cut with 12 um of pMOS and C2 at 5.5 um
gave -104.9 dBc/Hz at tt and -103.9 at ff_hot (4.8 and 4.5 GHz/V at VTUNE
0.6 V), but its band started at 23.14 GHz at tt and 23.07 GHz at ff_hot,
which is why the pMOS bank grew.

Two caveats hold the candidate back. The kit's sg13_lv_pmos model has no
well resistance outside the RF mode, so its Q of 700 to 2300 at 23 GHz in a
one-device .ac is optimistic. The drawn core also has no pMOS varactor rows
yet. More amplitude needs a lower-swing tap on the secondary coil itself,
which is a tank change.

Common-mode resonance: not adopted
----------------------------------

The runs in the entries below were made on the schematic core with the
pair's sources (CS) split from the tail's drain (TD), a coil Lcm between
them outside the core, a capacitor Ccm from TD to VSS, and a cm bench that
read the common-mode peak at CS and the common-mode growth rate. None of
these is in the design, which keeps the pair's sources on the tail's drain.
The resonance at CS met its own rows but took the pair's 2f0 current away,
which cost drain swing and phase noise (entries below). The third placement
tried, a coil at the primary's centre tap, kept the swing on the schematic
with a tap capacitor, but on the current tank and the extracted core, with
the coil alone, it cost swing and phase noise (the entry "Ltap alone at the
primary's centre tap"). The tank model keeps the coil halves' coupling
(kh -0.05) that these runs used.

Common-mode resonance: the first coil sat far above 2f0
-------------------------------------------------------

The resonance at the pair's common source started with Lcm at 150 pH and
Ccm at 7 um by 7 um. The cm bench at tt on the schematic (kh -0.05) put the
peak at CS near 87 GHz with the core off. In the same sweeps with the core
biased, the pair loads CS with about 1/(2 gm), some 30 Ohm, and the only
peaks left were near 70 GHz, where Lcm at 350 and 450 pH moved them by 1%.
The biased sweep therefore hides the resonance. The bench now reads the peak
with IREF at zero, as the modes bench reads its impedance ratios, and takes
the fundamental and the growth rates from the biased sweeps. Lcm at 335 pH
puts the peak on 46 GHz.

The rows of the cm bench with Lcm 335 pH, on the schematic, at the tank's
half-to-half coupling and 0.15 either side of it:

======  ============================  ============================
kh      cm_ratio tt, ss_cold, ff_hot  cm_growth_per_ns tt, ss_cold, ff_hot
======  ============================  ============================
-0.20   1.047, 1.059, 1.073           -55.9, -49.0, -85.4
-0.05   0.999, 0.987, 1.008           -64.1, -57.6, -94.1
+0.10   1.018, 1.008, 1.027           -73.6, -66.8, -107.2
======  ============================  ============================

The peak is lowest near kh -0.05 and rises on both sides, since the
secondary's common-mode node, tied to CS through the pair's gates, changes
from capacitive to inductive near 2f0 in that range. At kh -0.20 the
resonance misses the row at ff_hot by 0.3%.

Common-mode resonance: the LO swing fell at the top of the band
----------------------------------------------------------------

With the resonance at 2f0, the vco bench on the schematic gave lo_vppd of
0.807 and 0.576 V at tt (VTUNE 0.1 and 1.1 V), 0.742 and 0.577 V at ss_cold
and 0.758 and 0.554 V at ff_hot. With Lcm at 1 pH, which leaves CS tied to
the tail's drain, the same bench gave 0.910 and 0.612 V at ss_cold and 0.903
and 0.607 V at ff_hot, so the resonance costs about 1.8 dB of swing at the
bottom of the band. The cause is not found yet. lo_swing fails at VTUNE
1.1 V at all three corners. peak_oxide stays at 1.30 V at
ss_cold and 1.56 V at ff_hot.

Not fixed yet. The tail current is the lever. With IREF raised to 1.15 mA in
a copy of the vco bench, which gives the tail 15% more current, the same runs
gave 0.854 and 0.666 V at ss_cold and 0.906 and 0.658 V at ff_hot, with
peak_oxide at 1.62 V at ff_hot and VTUNE 0.1 V. IREF may not exceed 1 mA, so
the same step in the core would be a wider tail mirror.

Common-mode resonance: no phase-noise benefit at ss_cold
--------------------------------------------------------

The pn bench on the schematic with the resonance at 2f0 (Lcm 335 pH) and
with it moved away (Lcm 1 pH), one run each, in dBc/Hz:

=========  ==================  ==================
corner     1 MHz, res / moved  100 kHz, res / moved
=========  ==================  ==================
tt         -102.2 / -100.9     -78.5 / -75.0
ss_cold    -98.4 / -100.7      -73.3 / -75.3
=========  ==================  ==================

The circuit before CS and TD were split (commit 2aa19a2, same bench, tt,
schematic) gave -103.7 dBc/Hz with a drain amplitude of 0.564 V, against
0.539 V with Lcm at 1 pH and 0.487 V with the resonance. The split with Ccm
on the tail's drain therefore costs swing and about 2.8 dB on its own, and
the moved case is not the old circuit.

At tt the tail part fell from -104.1 to -108.7 dBc/Hz at 1 MHz and from
-75.7 to -80.3 at 100 kHz. At ss_cold the drain amplitude fell from 0.506 to
0.463 V and the ISF rose from 0.0059 to 0.0077 V/fC, so the tank and device
parts rose by 2.4 and 3.2 dB and the tail part by 1.8 dB. The benefit needs
the swing back first (see the entry above). At 100 kHz the tail part
dominates at both corners and rises about 28 dB a decade, so its flicker sets
the close-in figure.

The frozen core of the estimate holds CS at its sampled voltage through a
1 H choke. Without the choke, CS tied to the tail's drain as before, the tt
runs gave -102.2 and -100.8 dBc/Hz, within 0.15 dB of the table.

Common-mode resonance: the pair lost the 2f0 part of its current
-----------------------------------------------------------------

The cause of the lost swing was looked for in copies of the vco bench at
tt, VTUNE 0.6 V (23.7 GHz), on the schematic, with the pair's drain currents
sensed by zero-volt sources. The figures are over the last nanosecond of each
run (folder /tmp/cm2/diag). The threshold for triode was taken as 0.35 V.

=================================  =========  ===========  ===========  ========  =======
case                               vd1 (V)    isum 2f0     idiff 1f0    ip peak   lo_vppd
=================================  =========  ===========  ===========  ========  =======
resonance (Lcm 335 pH)             0.468      0.15 mA      5.00 mA      4.13 mA   0.746
resonance, kh 0                    0.465      0.12 mA      4.99 mA      4.18 mA   0.743
Lcm 1 pH                           0.557      2.40 mA      6.38 mA      5.85 mA   0.844
Lcm 1 pH, Ccm removed              0.559      2.20 mA      6.13 mA      5.47 mA   0.843
Lcm 1 pH, Ccm removed, kh 0        0.559      2.23 mA      6.13 mA      5.48 mA   0.849
=================================  =========  ===========  ===========  ========  =======

Here vd1 is the fundamental of the differential drain voltage, isum 2f0 the
2f0 part of the two devices' summed drain current, idiff 1f0 the fundamental
of their difference and ip peak the largest current of one device.

Without the resonance, the capacitance at CS supplies a 2f0 current, so each
device conducts in pulses that reach about 5.9 mA on a 3.14 mA tail, much as
in a class-C pair. The resonance blocks that current. The summed current is
then nearly DC, each device carries a flat-topped square wave, and the
fundamental of the differential current falls by 22%, which takes the drain
amplitude down by 16%. This is the cause. It is the price of a high
impedance at 2f0 at CS with a fixed tail current, and the same mechanism
gives the tail part its benefit.

Three other causes were ruled out in the same runs. The pair spends 29.5% of
the cycle in triode with the resonance and 32% without it, so it loads the
tank less, not more. The secondary's common mode swings less at 2f0 with the
resonance (27 mV against 89 mV), so the varactors are not moved more.
Ccm alone, with Lcm at 1 pH, and kh change the amplitude by less than 0.5%.
In the vco bench the circuit with Lcm at 1 pH is therefore as strong as the
circuit before the split, and the pn bench's difference between them (0.539
against 0.564 V, -100.9 against -103.7 dBc/Hz at tt) is not explained by Ccm.
A pn run with Ccm removed at Lcm 1 pH was not made.

Common-mode resonance: Ccm removed and Lcm retuned
--------------------------------------------------

With Ccm removed, the tail's drain alone (about 75 fF) sits behind Lcm, and
the CS capacitance of about 47 fF implied by the 46 GHz peak puts Lcm at
414 pH. The same copy of the vco bench (tt, VTUNE 0.6 V, schematic) gave a
drain amplitude of 0.472 V, 0.26 mA of 2f0 in the summed current and
lo_vppd 0.750 V, against 0.468 V and 0.746 V with Ccm. The swing does not come
back, as the cause above predicts, because the 2f0 current is blocked
exactly as before. The cm bench was not run on this case, so its peak at
414 pH is an estimate, and no pn run was made. Not adopted.

Common-mode resonance: damped with a resistor across Lcm
--------------------------------------------------------

Since the loss follows the 2f0 current that the resonance blocks, a lower Q
should buy back part of the swing for part of the tail's benefit. In the
vco bench copy (tt, VTUNE 0.6 V, schematic) an ideal 300 Ohm across Lcm gave
0.485 V of drain amplitude and lo_vppd 0.764 V, and 100 Ohm gave 0.505 V and
0.786 V. The 100 Ohm was then built as rppd w=5u l=1.6u (97 Ohm at tt)
between CS and TD in a copy of the core and run on the schematic
(folders /tmp/cm2/r1_*). Baseline is the resonance as built and moved is
Lcm at 1 pH, both from the entries above. pn is in dBc/Hz.

======================  ======  ======  ======  =======  =======  =======
figure                  tt                      ss_cold
----------------------  ----------------------  -------------------------
\                       base    damped  moved   base     damped   moved
======================  ======  ======  ======  =======  =======  =======
pn at 1 MHz             -102.2  -101.8  -100.9  -98.4    -99.1    -100.7
pn at 100 kHz           -78.5   -76.9   -75.0   -73.3    -73.8    -75.3
pn tail part at 1 MHz   -108.7  -106.5  -104.1           -103.1
amplitude_vpd (V)       0.487   0.513   0.539   0.463    0.484    0.506
lo_vppd, VTUNE 0.1 V    0.807   0.875           0.742    0.802    0.910
lo_vppd, VTUNE 1.1 V    0.576   0.589           0.577    0.600    0.612
cm_ratio                0.999   1.007           0.987    0.991
cm_growth_per_ns        -64.1   -149.2          -57.6    -125.8
======================  ======  ======  ======  =======  =======  =======

Blank cells were not run or not recorded.

The damping sits on the same trade line as the two ends. The swing comes
back about halfway, the tail part loses 2.3 dB of its benefit at tt, and the
1 MHz figure moves between the two ends at both corners. phase_noise still
fails at ss_cold (-99.1 against -100) and lo_swing at VTUNE 1.1 V still
fails on the schematic at tt. Not adopted.

Common-mode resonance: a coil at the primary's centre tap
---------------------------------------------------------

The cause also says where a resonance costs no swing. With CS left tied to
the tail's drain (Lcm 1 pH), the devices keep their current pulses, and the
2f0 current can be blocked at the primary's centre tap instead, where it
returns to VDD. A copy of crav_tank took the primary's four loss resistors
to an internal tap node, with Ltap from the tap to VDD (same Q model) and an
ideal 100 fF from the tap to VDD standing in for a cap_cmim that the core
would need on a new pin. Only the schematic was run (folders /tmp/cm2/r2_*
and /tmp/cm2/r3_*).

With Ltap at 120 pH the tap's peak, read by .ac with IREF at zero and VTUNE
0.6 V, sat at 33.8 GHz (323 Ohm), far below 2f0, and 60 pH put it on 46.5 GHz
(186 Ohm). Figures at 120 pH against the baseline and the moved case of the
entries above:

======================  ======  ======  ======  =======  =======  =======
figure                  tt                      ss_cold
----------------------  ----------------------  -------------------------
\                       base    tap     moved   base     tap      moved
======================  ======  ======  ======  =======  =======  =======
pn at 1 MHz             -102.2  -101.9  -100.9  -98.4    -100.9   -100.7
pn at 100 kHz           -78.5   -76.5   -75.0   -73.3    -75.6    -75.3
pn tail part at 1 MHz   -108.7  -105.8  -104.1           -104.9
amplitude_vpd (V)       0.487   0.551   0.539   0.463    0.506    0.506
lo_vppd, VTUNE 0.1 V    0.807   0.962           0.742    0.919    0.910
lo_vppd, VTUNE 1.1 V    0.576   0.632           0.577    0.653    0.612
======================  ======  ======  ======  =======  =======  =======

The swing is kept, lo_swing passes at both VTUNE ends at tt and ss_cold on
the schematic, and peak_oxide at ff_hot and VTUNE 0.1 V is 1.613 V, within
1.65 V by 2%. At 120 pH the tail's benefit is only 1.7 dB at tt, as expected
of a peak that misses 2f0.

With Ltap at 60 pH, the peak on 2f0:

======================  ======  ======  =======  =======
figure                  tt              ss_cold
----------------------  --------------  ----------------
\                       base    tap     base     tap
======================  ======  ======  =======  =======
pn at 1 MHz             -102.2  -102.4  -98.4    -101.9
pn at 100 kHz           -78.5   -78.2   -73.3    -78.2
pn tail part at 1 MHz   -108.7  -108.2           -108.3
amplitude_vpd (V)       0.487   0.536   0.463    0.503
lo_vppd, VTUNE 0.1 V    0.807   0.814   0.742    0.733
lo_vppd, VTUNE 1.1 V    0.576   0.626   0.577    0.629
======================  ======  ======  =======  =======

This is the first placement that keeps both the swing and the tail's
benefit. phase_noise passes at ss_cold (-101.9 against -100) and lo_swing
passes at both VTUNE ends at tt and ss_cold on the schematic. At ff_hot and
VTUNE 0.1 V, peak_oxide is 1.584 V and v3_over_v1 rose from about 0.035 to
0.110. It is not adopted yet, for three reasons. The tap capacitor must be a
cap_cmim in the core on a new pin, the cm bench reads only CS, so it found no
peak for this circuit and gives neither cm_ratio nor cm_growth_per_ns at the
tap, and ff_hot, the extracted core and the kh record were not run.

Common-mode resonance: Ltap alone at the primary's centre tap
-------------------------------------------------------------

The centre-tap placement was then built on the current tank (l1 300 pH, C1 at
2.0 um) and run on the extracted core, with no tap capacitor and the drawn
core unchanged. crav_tank takes the primary's four loss resistors to an
internal tap node, and Ltap (parameter ltap) with its series loss w0 ltap / qs
runs from there to VDD. The cm bench now reads the drains' common mode, with
half of the test current into each drain and IREF at zero for the peak.
Without the coil the drains' common-mode peak sits at 62.3 GHz, set by the
primary's common-mode inductance (about 80 pH) and the drains' own
capacitance, so Ltap alone can bring it down to 2f0. At 60 pH the cm bench
gave these rows (runs in /tmp/cm3/cm_*):

==================  ========  ================
case                cm_ratio  cm_growth_per_ns
==================  ========  ================
tt                  0.982     -21.0
ss_cold             0.973     -22.5
ff_hot              0.989     -17.4
tt, kh -0.20        0.916     -3.5
tt, kh +0.10        1.046     -27.8
tt, Ltap 1 pH       1.354     -6.4
==================  ========  ================

Both rows are met at every corner at kh -0.05. At kh -0.20 the peak falls
below the row, because the primary's common-mode inductance grows by a third
there.

The resonance costs swing and phase noise at every corner. The figures below
are with Ltap at 60 pH and without it, on the extracted core. The pn figures
without it are Ltap 1 pH runs (/tmp/cm3/pn_*_1p), which agree with the design's at
74ca5cc within 0.05 dB. The vco figures without it are the design's at
74ca5cc (before the buffer change below), and those with
it are the nominal runs of /tmp/cm3/vco_*_60p. pn is in dBc/Hz at 1 MHz unless
marked.

========================  ========  ========  ========  ========  ========  ========
figure                    tt                  ss_cold             ff_hot
------------------------  ------------------  ------------------  ------------------
\                         60 pH     without   60 pH     without   60 pH     without
========================  ========  ========  ========  ========  ========  ========
pn                        -102.44   -103.08   -103.84   -104.78   -100.15   -101.34
pn at 100 kHz             -81.13    -81.13    -83.16    -84.67    -76.39    -77.64
pn tank part              -107.15   -107.89   -108.94   -109.49   -105.31   -106.59
pn device part            -107.47   -108.33   -108.77   -109.69   -105.90   -107.10
pn VTUNE part             -107.81   -108.66   -108.50   -109.51   -107.13   -108.08
pn tail part              -114.81   -113.36   -119.52   -128.95   -106.53   -107.82
pushing (GHz/mA)          0.211     0.246     -0.155    -0.051    0.507     0.436
amplitude_vpd (V)         0.439     0.489     0.405     0.479     0.457     0.500
lo_vppd, VTUNE 0.1 V      0.727     0.829     0.732     0.851     0.616     0.699
lo_vppd, VTUNE 1.1 V      0.806     0.770     0.740     0.770     0.839     0.837
peak_oxide, VTUNE 0.1 V   1.489     1.473     1.358     1.330     1.597     1.596
peak_oxide, VTUNE 1.1 V   1.013     1.015     1.134     1.080     0.924     0.937
========================  ========  ========  ========  ========  ========  ========

The cause was looked for in copies of the vco bench at tt (folder
/tmp/cm3/diag), over the last nanosecond of each run. Here vd1 is the
fundamental of the differential drain voltage, vcm 2f0 the 2f0 part of the
drains' common mode, low the lowest voltage of either drain and tail 2f0 the
2f0 part of the tail node.

=====  ======  =====  ========  =====  =========  =====  =======
VTUNE  Ltap    vd1    vcm 2f0   low    tail 2f0   v3/v1  lo_vppd
=====  ======  =====  ========  =====  =========  =====  =======
0.1    60 pH   0.482  0.325     0.661  0.028      0.124  0.727
0.1    1 pH    0.489  0.069     0.875  0.037      0.042  0.828
0.73   60 pH   0.477  0.280     0.736  0.022      0.104  0.822
0.73   1 pH    0.523  0.120     0.838  0.049      0.121  0.876
1.1    60 pH   0.624  0.149     0.847  0.023      0.040  0.806
1.1    1 pH    0.660  0.136     0.728  0.044      0.061  0.769
=====  ======  =====  ========  =====  =========  =====  =======

Voltages are in V. With the peak near 2f0, the tail's 2f0 voltage, and with it
the 2f0 current that the pair draws from the tail's capacitance, falls by a
quarter to a half. The fundamental at the drains falls by 9% at 23 GHz and by
1 to 6% at the band's ends. This looks like the mechanism found at CS in the
entries above, though the devices' currents were not sensed here. The pair's
2f0 current now develops up to 0.33 V of common mode at the drains, against
0.07 to 0.14 V without the coil. In the lower half of the band it deepens each
drain's trough by 0.1 to 0.2 V and triples the third harmonic at VTUNE 0.1 V,
so lo_vppd falls by 12% there. At VTUNE 1.1 V, where 2f0 lies above the peak,
the trough is shallower instead and lo_vppd rises by 5%.

The phase noise follows the amplitude. At every corner the tank, device and
VTUNE parts rose by 0.5 to 1.3 dB, the VTUNE part also through a KVCO 10 to
12% higher at 23 GHz. The tail part fell by 1.5 dB at tt, where it does not
set the figure, and rose by 9.4 dB at ss_cold, where the pushing grew from
-0.05 to -0.16 GHz/mA. At ff_hot it rose by 1.3 dB, with the pushing at 0.51
GHz/mA against 0.44. The estimate at 1 MHz is 0.6 to 1.2 dB worse at every
corner, and at 100 kHz it is unchanged at tt and 1.2 to 1.5 dB worse at the
others. At ff_hot it is within 0.15 dB of the phase_noise row, and lo_vppd at
VTUNE 0.1 V is within 3% of lo_swing.

Not adopted. The earlier run of this placement, on the older tank with a 100
fF tap capacitor and against the split CS as its baseline, does not carry over
to this tank. The start-up bench was not run, since no corner improved. The
tank model, the cm bench and its rows stay out of the design, and the run
folders under /tmp were scratch and are not kept.

LO buffer: the swing at ss, 105 C and the top of the band
---------------------------------------------------------

``make crossings`` on the core with the shaped tank (C1 2.0 um) gave
lo_vppd 0.558 at ss, 105 C, VDD 1.08 V and VTUNE 1.1 V, against 0.6, and
0.664 at VTUNE 0.1 V (vco bench, extracted core). The drains carried 1.26 V
peak to peak there, so the buffer's gain had fallen to 0.44 at 24.6 GHz
against 0.80 at 21.3 GHz. Its load peaked low in the band, and the buffer's
gm is smallest when slow and hot.

The centring capacitor moves the balance fast. At ss, 105 C (vco bench,
``signoff sim`` of crossings/crossings.toml, extracted core):

=========================================  ==============  ==============
Buffer                                     VTUNE 0.1 V     VTUNE 1.1 V
=========================================  ==============  ==============
Cload 6.7 um, 14 x IBUF a side (before)    0.664           0.558
Cload 5.6 um                               0.444           1.091
Cload 4.8 um                               0.319           0.979
Cload 6.5 um                               0.653           0.633
Cload 6.5 um, 17.5 x IBUF a side          0.693           0.685
=========================================  ==============  ==============

The schematic buffer took Cload 6.5 um and its mirror copy at 1.25 times
IBUF. At the three corners the vco bench (no mismatch samples) gave 0.837 and
0.944 Vppd at tt, 0.886 and 0.859 at ss_cold, and 0.697 and 0.984 at
ff_hot (VTUNE 0.1 and 1.1 V), and the power bench 11.02 mW for core and
buffer at tt against 10.02 before and 14 allowed.

LO buffer: swing lost to the drawn wiring
-----------------------------------------

With the buffer drawn by layout/crav_buffer.tcl and its extraction simulated
in every bench (commit 88eed6a), lo_vppd fell to 0.740 and 0.690 Vppd at tt,
0.756 and 0.653 at ss_cold, and 0.640 and 0.706 at ff_hot (VTUNE 0.1 and
1.1 V, vco bench). At ss, 105 C, VDD 1.08 V and VTUNE 1.1 V it gave 0.516
against the 0.685 of the schematic buffer.

Cause. The extraction puts about 15 fF of wiring on each gate (7 fF to VSS,
4 fF to the other gate and 1.6 fF to its own drain) and 18 fF on each drain
(14 fF to VSS). The gate wiring sits behind the 30 fF coupling capacitor, so
the gates saw a smaller share of the core's drain swing. The drain wiring
had already been absorbed by the 6.2 um centring capacitor.

Fix. The coupling capacitors are drawn 4.4 um wide and 6.0 um tall (about
40 fF), which is as wide as the 12 um block allows. The centring capacitor
went from 6.2 um to 6.0 um, to even ff_hot at the bottom of the band against
ss, 105 C at the top. The buffer's current is unchanged, so power and the
buffer_drain bounds stay as they were. The block grew to 641.1 um2 against
the 650 allowed.

The two worst points of the band decide the choice (vco bench, ``signoff sim``
with ``--samples 0``, extracted core and buffer):

=========================================  ===================  ======================
Buffer                                     ff_hot, VTUNE 0.1 V  ss, 105 C, VTUNE 1.1 V
=========================================  ===================  ======================
Cin 4.4 um square, Cload 6.2 um (before)   0.640                0.516
Cin 4.4 x 6.0 um, 21 x IBUF, Cload 6.2 um  0.858                0.660
Cin 4.4 x 6.0 um, 21 x IBUF, Cload 6.0 um  0.812                0.740
Cin 4.4 x 6.0 um, Cload 6.0 um (now)       0.767                0.695
=========================================  ===================  ======================

The copy at 1.5 times IBUF (21 times IBUF a side) adds about 0.05 Vppd
more. Scaled from today's figures it would cost some 1 mW and put ff_hot near
3.1 mA a side, above the buffer_drain bound. It was left out, since the
capacitors alone meet every corner.

With the fix the vco bench gave:

==================  ===============  ===============
Corner              VTUNE 0.1 V      VTUNE 1.1 V
==================  ===============  ===============
tt                  0.901            0.937
ss_cold             0.941            0.871
ff_hot              0.767            0.970
ss, 105 C, 1.08 V   0.733            0.695
==================  ===============  ===============

peak_oxide at ff_hot and VTUNE 0.1 V went from 1.597 to 1.607 V. The
buffer_bias bench of signoff/crav_buffer.toml gave 2.38, 2.12 and 2.60 mA a
side at tt, ss_cold and ff_hot, and that configuration passes. The power
bench gave 11.05 mW for core and buffer at tt. The larger coupling loads the
core's drains a little, and the tune bench gave 21.61 to 24.30 GHz at ff_hot
and 21.18 to 24.48 GHz at ss_cold. The coupling slip fault (coupling
capacitors 2.0 um tall) gives 0.368 and 0.422 Vppd at tt, so lo_swing still
catches it.

Test path: over 40 mW with the logic after the sink mends
---------------------------------------------------------

The flatter sinks, the converter's restored bias and the doubled reference
helper raised the test path's settled draw to about 38.3 mW on transistors
(scratch deck of the divider and converter at tt), or 40.3 mW with the
2.05 mW of test logic, over the 40 mW budget. The power bench had not shown
it, because it read the VCC current 6 to 8 ns after ITEST rose, while the
sinks' gates were still charging (12.05 mA there against 13.88 mA settled).

Fix: stages 5 and 6, clocked at 1.6 GHz and 0.8 GHz, run at 0.2 mA a latch
in place of 0.4 mA, with their loads doubled to keep the swing, and their
clock followers at 0.1 mA. The power bench now reads from 19 to 21 ns, 14 ns
after the test path turns on. At tt it gives 13.88 mA from VCC and 0.48 mA
from DVDD, 35.3 mW, or 37.3 mW with the logic. The divider bench still
divides at every corner (ratio 63.996 / 63.992 / 64.002 at tt / ss_cold /
ff_hot, no divided edge without LO).

Divider bench: operating points of mismatch samples
---------------------------------------------------

In the first clean-clone run after the test-path mends, six of the ten
divider mismatch samples at tt stopped in the operating point ("timestep
too small" in the transient operating point, every node NaN), so
divider_mismatch and no_lo_silent_mismatch had no figure. Each failing deck
was rerun alone with one change at a time. Sample 2 converged once the pMOS
ITEST source fed only one of the bench's three divider copies, and sample 1
converged once the emitter resistor of the input stage was an ideal
resistor, a wider rppd did not help, and an rsil of the same value did. The
cause inside the models was not found; ngspice reports that a temperature
limiting function received NaN in the first iteration of every such run.

Fix, first step: the emitter resistor is an rsil (w 2 um, l 40 um,
143 Ohm), and the pMOS source feeds the 0.3 Vppd copy, with ideal sources on
the others. A rerun of the ten samples at tt (signoff sim, commit 25d0cf8)
then passed nine; sample 10 still stopped. A nodeset of 1.5 V on the input
stage's emitter nodes mended sample 10 and broke sample 2, while ideal ITEST
sources let samples 1, 2 and 10 converge with or without it. The bench
therefore feeds ITEST from ideal sources again, and the real source that
the review asked for is not in any bench. The second clean-clone run
started from commit 25d0cf8, before this step.

Detector: accuracy at ff_hot with the drawn buffer
--------------------------------------------------

G = 4.38 was fitted on top-bench LO waveforms made with the buffer's
schematic. In the clean-clone run at 25d0cf8, with the buffer drawn and its
coupling capacitors at about 40 fF, the top bench at ff_hot and VTUNE 0.1 V
read G x (AMP_OUT - AMP_REF) 12.2% away from the LO's max - min, against
10%; tt gave 1.3 and 6.4% and ss_cold 4.2 and 0.4% at VTUNE 0.1 and 1.1 V.

Fix: G was refitted on the six top runs with the drawn buffer (the five of
that run and a signoff sim at ff_hot and VTUNE 1.1 V at 952552a, which read
4.253). Their ratios of LO Vppd to AMP_OUT - AMP_REF run from 4.12 to 4.99,
and G = 4.51 puts the two ends 9.6% from it. The spread comes mostly from
the LO's common-mode second harmonic, which lifts the single-ended peaks
that the followers see, and not from the followers' temperature drift. A
larger replica sink would trim the drift but raises the dead-LO reading,
which at ff_hot would reach the 0.1 Vppd limit before it made up half of
the drift.

Detector: replica base current through the midpoint dividers
------------------------------------------------------------

With the replica's bases on MID (the midpoint of two rhigh dividers of about
150 kOhm from LO_P and LO_N) and its collectors on VCC, the transfer fitted
at tt on detector_char at 7f68c5f (n = 1, k = 0.9811, r = 1.1584, held at
a062b81) missed detector_transfer at ff_hot. ``signoff sim`` of
detector_char (extracted buffer and load, detector schematic) gave:

======================  ========  ========  ========
Figure                  tt        ss_cold   ff_hot
======================  ========  ========  ========
worst error             0.067 %   3.73 %    15.41 %
error at 0.6 Vppd       0.017 %   2.30 %    7.90 %
======================  ========  ========  ========

Every ff_hot point read low, by 15.4% at 0.36 Vppd and 3.6% at 1.07 Vppd,
which is an offset rather than a gain error. The fitted r of 1.16 against
the drawn 1.5 pointed the same way. The operating-point printout of those
runs had MID 6.2 mV above its divider taps at tt and 16.8 mV above at
ff_hot, so current was flowing out of the replica's bases, with 1.2 to 1.4 V
across their collector junctions. We did not separate which term of the
HBT model drives it.

Fix: the replica's collectors moved to DVDD, level with their bases, at
5255d1d. MID then sat 0.9 to 1.2 mV under its taps at every corner. The transfer
was fitted again at tt on that circuit (k = 0.9813, r = 1.6092, at 49733cd),
and detector_char gave worst errors of 0.077, 0.51 and 0.73% and 0.6 Vppd
errors of 0.020, 0.22 and 0.14% at tt, ss_cold and ff_hot.

Detector: characterisation without the core's common mode
---------------------------------------------------------

With the buffer's gates driven by differential sines alone, the LO's
second-harmonic common mode in detector_char was 0.1 to 5.4 mV. The
transfer fitted at tt on that bench (k = 0.9813, r = 1.6092, at 49733cd)
met detector_transfer at every corner, but read the top run at tt and VTUNE
0.6 V (LO 1.0015 Vppd, AMP_OUT - AMP_REF 0.2467 V, ``signoff sim`` at
49733cd) as 1.1785 Vppd, 17.7% high against 10% in detector_accuracy_typ.
A hand-run copy of the vco deck at tt and VTUNE 0.6 V (4 ns, 49733cd) showed
why. The drains carried a common-mode second harmonic of 0.127 V against a
differential peak of 0.543 V, and the LO carried 71 mV of it at 1.08 Vppd,
which lifted each side's peak to 1.19 to 1.20 times a quarter of the
differential swing.

Fix: the drive at the gates carries the same common mode, in the drains'
ratio and phase (dcb4996), which gives the LO 27 to 83 mV of second-harmonic
common mode over the steps. Fitting k and r together on it gave k = 1.2211
and r = 1.2333, which read the tt top run 3.1% low, but put part of the
common mode's lift into r. A dead LO has no common mode, and through that r
the dead-LO readings of 49733cd (12.2, 9.5 and 15.2 mV) came to 0.090,
0.070 and 0.112 Vppd at tt, ss_cold and ff_hot, over the 0.1 Vppd limit at
ff_hot. So r stays at 1.6092, from the run without common mode, and k alone
is fitted on the new drive (k = 1.1878, f1bbd3d). The datasheet gives the
figures of that transfer.

Detector: accuracy at ff_hot and VTUNE 0.1 V
---------------------------------------------

With the transfer of f1bbd3d (k = 1.1878, r = 1.6092), the top run at
ff_hot and VTUNE 0.1 V read 0.7175 Vppd against an LO of 0.8180 Vppd, 12.3%
low against 10% in detector_accuracy (``signoff sim``, extracted core and
buffer, detector schematic). The same transfer read the top run at tt and
VTUNE 0.6 V 2.8% low. Two parts add up there. detector_char at ff_hot
already read 5 to 6% low near 0.8 Vppd with the common mode of tt in its
drive. And the common mode itself is smaller at that point. A hand-run copy
of the vco deck at ff_hot and VTUNE 0.1 V (4 ns, 49733cd) gave the drains a
common-mode second harmonic of 0.11 times their differential peak, against
0.23 at tt and VTUNE 0.6 V, and each LO side's peak 1.07 to 1.08 times a
quarter of the differential swing, against 1.19 to 1.20. A transfer fitted
on one common mode cannot hold both exactly, because the followers see the
single-ended peaks.

Fix: the characterisation drive carries the middle of that range, 0.17 of
the differential drain peak (730d725), and k alone was refitted at tt on
it (k = 1.1275, r held). detector_char then gave a worst error of 2.75,
2.44 and 7.91% at tt, ss_cold and ff_hot (1.17, 1.14 and 5.76% at
0.6 Vppd), and every dead-LO run still read 0. The three top runs of
f1bbd3d, whose circuit and decks are unchanged, read through the new
transfer: 2.42% high at tt and VTUNE 0.6 V, 5.44% high at tt and VTUNE
1.1 V, and 7.59% low at ff_hot and VTUNE 0.1 V. The other three top points
were first run in the sign-off run. A detector that rejects the LO's
common mode would remove the spread, and none was tried.

Modes bench: operating point with IREF at zero at ss_cold
---------------------------------------------------------

In the clean-clone run at cb46a2a, three of the modes bench's passive
points at ss_cold (IREF at zero, test path off) stopped in the operating
point, every node NaN, after the test-path mends. The same deck converged
without the divider, and with it once every node had 1 TOhm to ground. The
bench now sets rshunt=1e12 (1 pA a volt). A signoff sim at ss_cold then gave
no error, bracket 10.76%, z3_ratio 0.418 and growth_ratio -4.77 (extracted
core and buffer).

pn and model benches: the detector missing from their decks
-------------------------------------------------------------

The pn and model benches build their own decks in crav/pn.py, which list
the blocks to include by name. The detector was added to crav.sp but not
to that list, so in the CI run at f6b2522 every pn and model run stopped
with "unknown subckt crav_detector". model_coverage_high then had no
figure, and the tank_coil_key fault could catch nothing. The list now
includes crav_detector, and tests/test_pn.py checks that every block that
crav.sp instantiates is defined in the deck. A signoff sim of the model
bench at tt then gave model_agreement 0.213%, coverage 21.46 to 24.66 GHz
(model against extracted core, buffer from its schematic).

Divider bench: one DIV_CLK edge without LO in two mismatch samples
------------------------------------------------------------------

With the LO held at its DC level, samples 8 and 9 of the ten at tt gave one
rising DIV_CLK edge in the counting window (``signoff sim`` of the divider
bench at 952552a, same circuit as e29e166). The edges came at 12.8 and
13.1 ns. We reran both samples with the no-LO copy's nodes saved. Every
latch of the divider had resolved by 5 ns and none moved afterwards, the
input stage stayed steered (0.19 and 0.16 V), and the divider's output sat
at -0.33 V. The edge came from the converter.

Cause. The converter is AC-coupled, so with no divided clock its gates are
at zero difference once the coupling has settled, and its idle level is set
by the pair's and mirror's own offsets. At tt that idle AMP level is about
0.60 V against an inverter threshold near 0.58 V, so DIV_CLK idles high by a
small margin. While the converter's bias charged, the divider's output step
put -70 to -80 mV on the gates and DIV_CLK fell at 6.3 ns. The step decayed
with VB2, AMP crept back up to 0.60 V, and in these two samples it crossed
the threshold after 11 ns.

Fix. The gate resistor of GATE_P now hangs from a tap 52 mV under VB2
(Xbias_offset, 270 Ohm of the former 2 kOhm shift resistor at 200 uA), so
with no divided clock the pair is steered and DIV_CLK is held low. In sample
8 after the fix AMP settled at 0.33 V and DIV_CLK fell once at 6.2 ns and
stayed low. The divider's output swings 0.33 V either way, several times the
offset, so the offset only moves the crossings of the divided clock. The new
resistor shifts the mismatch draws of the devices after it, so the samples
after the fix are not the same draws as before.

==========================  =========================  =========================
Divider bench at tt         952552a (before)           feef993 (after)
==========================  =========================  =========================
vce_max_v, nominal          1.213 V                    1.213 V
ratio, nominal              63.994                     63.994
no_lo_edges, nominal        0                          0
vce_max_v, 10 samples       1.205 to 1.233 V           1.206 to 1.238 V
ratio, 10 samples           63.992 to 63.996           63.993 to 63.997
no_lo_edges, 10 samples     0 or 1 (samples 8 and 9)   0 in every sample
==========================  =========================  =========================

At the other corners, after the fix, the divider bench gave vce_max_v
1.302 V, ratio 63.992 and no edge without LO at ss_cold, and 1.129 V,
64.002 and no edge at ff_hot.
A second draw of ten samples (``--seed 2``) also gave no edge without LO,
with ratios from 63.991 to 63.998 and vce_max_v from 1.211 to 1.231 V.

Operating points at ss_cold with the converter's offset
-------------------------------------------------------

In the clean-clone CI run at 59d0396, the first with the converter's input
offset, the pn bench, the model bench and the detector's dead-LO bench
stopped in the operating point at ss_cold ("timestep too small", every node
NaN after a temperature limiting function received NaN), all with the test
path off. The same dead-LO deck converged with the converter as before the
offset, and with the offset and rshunt=1e12 (scratch reruns of the run
folder). The cause inside the models was not found, as for the modes bench.
The detector bench and the decks of crav/pn.py now set rshunt=1e12, 1 pA a
volt from every node to ground. A signoff sim of the detector bench at
ss_cold then gave dead_vppd 0.0368, and one of the model bench gave
model_agreement 0.129% and coverage 21.24 to 24.51 GHz (model against
extracted core). A signoff sim of the pn bench at ss_cold gave phase_noise
-105.1 dBc/Hz (extracted core).

CI time: 535 CPU-minutes on 8 cores
------------------------------------

The clean-clone run at 049763d took 82 minutes of wall time and 535
CPU-minutes on 8 cores, so a 2-core machine would need about 4.5 hours.
The top bench's seven runs took 215 CPU-minutes, the divider 74, tune 56,
vco 42, upper 27, power 15 and startup 14 (all corners together). The cuts
below were each tried on one `signoff sim` at tt and kept where the figures
held.

Top bench, trtol. ngspice lowers the truncation-error factor trtol from 7 to
1 in any circuit that holds XSPICE devices, and the only ones in the top
bench are the counter's bridges. The analog part then took steps about half
as long as in every other bench. With `set xtrtol=7` the run at tt with VTUNE
0.6 V gave code 11 against 10.904 expected (count error 0.096), the measured
frequency 22.193 GHz against 22.265 GHz before (-0.32%, inside the window
the count resolves) and LO 1.013 Vppd against 1.037. The tolerance reltol
1e-4 stays.

Top bench, time before the window. The counter needed 28 ns before its
window could open: two REF_CLK edges of reset, two to bring TEST_EN in, and
four idle cycles, because the quiet counter that keeps a late echo out of
the next window started from zero at reset. A window cannot echo before the
first one, so the counter now leaves reset with that count already full,
and START rises at 9 ns instead of 17 ns. The logic bench and the counter
tests gave no failure after the change. DONE then rises at 68 ns, and the
run above took about 14 CPU-minutes against 28.

Noise step. The white-noise source in tank_noise.inc was resampled every
1 ps, and each step is a breakpoint after which the solver restarts with a
tenth of the gap, so the whole run crawled at about 0.2 ps. At 5 ps the
noise is still white far past 2f0. The vco bench at tt then took 104 s for
both VTUNE ends (lo_swing 0.937 and 0.888 V against 0.923 and 0.879 V,
peak_oxide 1.488 and 1.025 V against 1.484 and 1.021 V), tune 442 s,
upper 245 s and startup at ss_cold 274 s. Start-up at ss_cold came out at
3.38 ns against 2.62 ns, under the 15 ns limit, because a slower noise
source gives the first cycles less to grow from.

Divider bench, one drive a run. Each run of the divider bench held three
dividers: the 0.3 Vppd drive, the 2 Vppd drive and the copy without LO. The
ten mismatch samples read only the small drive and the copy without LO, so
the bench now takes its drive from the parameter drive_vppd (0.3 Vppd by
default) and the rows at 2 Vppd (divider_vce_large, divider_ratio_large)
run it at every corner. A `signoff sim` at tt of both drives took 168 CPU-s
a run against 227 CPU-s for the three dividers together, with vce_max_v
1.2136 V and ratio 63.994 at 0.3 Vppd and 1.2059 V and 63.995 at 2 Vppd
(1.213 V and 63.994 before). The worst Vce at tt comes from the small drive.
The bench then runs 16 times in CI instead of 13, at about 45 CPU-minutes
against 74.

Operating points of tune, vco and upper through the transient fallback
-----------------------------------------------------------------------

signoff noted that the tune, vco and upper benches reached their operating
point only through ngspice's transient fallback. All three hold the whole
circuit with TEST_EN low, and then the converter's bias diode (NBIAS_C2C)
carries nothing but the leakage of the divider's off sink, so its level was
undefined. The benches now tie NBIAS_C2C to ground through 1 TOhm, which
draws about 1 pA and leaves the mirror off. A `signoff sim` of the vco bench
at ss_cold and at ff_hot with -40 C then reached its operating point by gmin
stepping alone (run.log of each run), with lo_swing 0.963 and 0.824 V and
peak_oxide 1.346 and 1.088 V at ss_cold. The tune and upper benches carry
the same circuit and were not rerun separately.

Oxide: gate to bulk over the kit's flag
---------------------------------------

With the gate-to-bulk voltage counted in the vco bench's oxide figure,
ff_hot at -40 C gave 1.713 V at VTUNE 0.1 V and 1.692 V at 1.1 V, over
1.65 V, while gate to source and drain gave 1.632 and 0.989 V. The process
specification rates the thin oxide by VGS (Section 2.1), and the secondary
crests while the channel is inverted, so the figure holds gate to source
and drain, and gate_bulk_v is printed beside it. The datasheet gives the
reasoning and the gate-to-bulk peak.

Top bench, a looser reltol: not adopted. Runs of the top bench at tt with
VTUNE 0.6 V, otherwise as above, gave:

=========  =========  ===============  ==========  ====
reltol     CPU-min    frequency        LO          code
=========  =========  ===============  ==========  ====
1e-4       13.7       22.193 GHz       1.013 Vppd  11
2e-4       10.6       22.145 GHz       0.994 Vppd  11
3e-4       10.6       22.114 GHz       0.978 Vppd  11
1e-3       4.5        21.664 GHz       0.871 Vppd  10
=========  =========  ===============  ==========  ====

The code follows the frequency measured on the same waveform in every
case, but the oscillator itself moves by 0.2% at 2e-4 and 2.4% at 1e-3, so
the bench keeps 1e-4. The two middle runs shared the machine with each other.

Tune bench, six points. The tune bench ran eleven VTUNE points of 3 ns
each, one after the other, about 442 CPU-s at tt. The coverage rows read
the ends, and the curve rises steadily between them (tune.data of every
run so far), so it now runs every 0.2 V from 0.1 to 1.1 V. That saves about
45% of the bench, some 10 CPU-minutes over the three corners. The model's
own tuning curve (make model-records) keeps its 101 points.

CI time at cc3fc22: 114 minutes of wall time on 8 cores
--------------------------------------------------------

The clean-clone run at cc3fc22 ended in SIGNOFF PASS on all three
configurations but took 6820 s of wall time and 760.5 CPU-minutes on 8
cores, against 82 minutes and 535 CPU-minutes at 049763d with more work in
it. The same top run at tt with VTUNE 0.6 V took 37 minutes inside that run
and 30 CPU-minutes alone afterwards, with a few other runs beside it, against
about 14 before (same code, same count and frequency), so this machine runs
a single ngspice about twice as slowly as the one that measured the earlier
cuts. CI's limit is 120 minutes, so the run had 6 minutes to spare. Its
crav configuration spent 5402 s in the benches and 1253 s in the faults,
where the model fault (tank_coil_key) ran the model command at three
corners, two at a time, for 22 minutes after the other faults had ended.
Each bench's minutes, summed over its run folders (each run is one
single-threaded ngspice, so wall time is about CPU time): top 270, divider
116, pn 83 (command log times), vco 53, model 47, upper 38, tune 37, power
24, startup 13, modes 7, detector_char 6, itest 6, detector 3. The cuts
below were tried with `signoff sim` at tt, a few at once on this machine.

Model command, two block runs at a time. The eleven block runs at the
VTUNE points are independent, so the command now runs two at a time, each
ngspice on one thread, and replaces .spiceinit whole so that two runs that
start together never read it half written. The model at tt took 414 s of
wall time for 766 CPU-s, with the same figures as one at a time.

Model command, 2.5 ns runs. The block runs stopped at 3 ns and were read
from 2 ns. In the sign-off run's block runs at VTUNE 0.1, 0.7 and 1.1 V at
each corner, the LO swing from 2 to 2.5 ns was within 0.2% of that from 2.5
to 3 ns, so the runs now stop at 2.5 ns. At tt: f_error_pct 0.212162
against 0.212133, coverage 21.4587 to 24.663 GHz against 21.4587 to
24.6629, lo_vppd 0.9468 against 0.9473 Vppd; 665 s against 907 s.

Power bench, 1 ps steps. The bench averages supply currents over 2 ns
windows and ran with 0.25 ps steps. With 1 ps steps at tt: core_buffer_mw
11.041 against 11.061, test_path_mw 35.191 against 35.160, vcc_off_ua 1.344
against 0.813 (a leakage that moved between 0.8 and 1.4 uA in earlier runs
too), and f_off_ghz 22.211 against 22.292, a 0.36% shift from the coarser
step that no power row reads; 530 s against 1452 s.

Divider bench, the case without LO as a run of its own. Each run held a
dividing copy and a copy without LO, and the second was solved at the first
one's steps. The case without LO now runs at drive_vppd 0, alone and without
the latch kick, as the copy had been, and the rows no_lo_silent and
no_lo_silent_mismatch read it there. Run side by side at tt, the old deck
took 287 s and the new ones 139 s (0.3 Vppd) and 95 s (no LO), with
vce_max_v 1.21363 against 1.21361 V, ratio 63.9943 in both, and no_lo_edges
0 with the same steer, 0.154 V. The 2 Vppd runs carry no copy any more, so
the bench saves about a quarter; CI now makes 29 divider runs instead of 16.

pn command, 0.5 ps injection steps: not adopted. The injection run is 62%
of the pn command. With 0.5 ps steps in place of 0.25 ps at tt,
pn_1mhz_dbc moved from -104.581 to -104.542 and the devices' part from
-109.50 to -109.34, but the devices' part at 100 kHz moved from -89.49 to
-88.00 dBc/Hz, since it rests on the mean of the sensitivity, a small
difference of large numbers, and the datasheet quotes the 100 kHz figures.

pn command: the default 30-minute time-out in CI
-------------------------------------------------

The clean-clone run at cff4091 ended in SIGNOFF FAIL for crav with every
other item met: phase_noise had no value at ss_cold and ff_hot, because
signoff stopped the pn command there after its default 30 minutes. The
command's short runs had taken 12 minutes (ss_cold needed a fifth search
step), and its injection run, which alone took about 17 minutes at tt in
the run at cc3fc22, was cut off; at tt the whole command took 29.7
minutes. Eight runs shared the machine throughout. The pn bench now allows
60 minutes, and the top bench, whose runs took 35 to 49 minutes against the
60 it allowed, 90. A `signoff sim` of the pn bench at ss_cold and ff_hot
after the change, the two corners side by side, gave -105.12 and -102.70
dBc/Hz (as at cc3fc22) in 18 minutes each; the whole `.ci/run` has not been
repeated.

That run took 5844 s of wall time and 676 CPU-minutes on 8 cores, against
6820 s and 760.5 at cc3fc22. The faults took 564 s against 1253 s (the
model fault 561 s against about 1320 s), the divider bench 70 minutes over
29 runs against 116 over 16, the power bench 12.5 against 24, and the model
command 9.3 minutes of wall time a corner against 15.5. The top bench took
297 minutes against 270 with no change to it, which shows how much two runs
of the same work differ on this machine.

Divider: 2 V across the input pair at the end of a supply ramp
---------------------------------------------------------------

A whole-circuit run that ramps every supply and reference in 1 ns put
2.00 V across Xin_n at tt and ss_cold and 1.96 V at ff_hot, for about 1 ns
after the ramp, with TEST_EN low and with TEST_EN rising with DVDD alike
(ramp bench, ``signoff sim`` at 6e7b06a). The input pair's collectors
follow VCC through their 220 Ohm loads at once. Its bases were biased from
VCC through 3.5 kOhm onto a 100 fF capacitor to VSS, and through the 3 kOhm
base resistors onto the input coupling capacitors, so at the end of the
ramp they stood about 1.2 V under VCC, and the emitters had to charge the
sink's drain through the pair. The divider bench reads Vce only while the
divider divides, and the start-up bench makes this ramp but reads only the
tank, so neither saw it.

Trials on copies of the ramp deck at tt: the bias capacitor returned to
VCC, 1.575 V; the base resistors halved as well, 1.504 V, which would also
double the divider's load on the LO; 400 fF from each bias node to VCC,
1.298 V at tt and 1.350 V at ss_cold. The bases then still lag by the
coupling capacitors' charge through the base resistors. At ss_cold the
pair's charging current for the sink's drain adds its own Vbe, so 250 fF
from VCC to the drain, behind the 143 Ohm tail resistor, took ss_cold to
1.22 V. Both are in the divider now. The ramp bench reads 1.29 V at tt,
1.22 V at ss_cold and 1.23 V at ff_hot (``signoff sim`` at 37b9cf1), and
copies of its deck at ss, -40 C with VDD 1.32 V and VCC 2.75 V, and at ff,
-40 C with the same supplies, read 1.40 V and 1.38 V against 2.26 V and
2.10 V before. The divider bench at tt is unchanged within a millivolt
(vce 1.2135 V, ratio 63.992).

Top bench: the counter's reset never acted, and START with TEST_EN counted short
---------------------------------------------------------------------------------

A START raised together with TEST_EN, low from power-up, counts 10 for
12.2 at ss_cold and VTUNE 1.1 V. The divider starts with TEST_EN, and its
second rising output edge, which releases the counter's divided-clock side
from reset, came 11.8 ns after TEST_EN there, while the window opens two to
three REF_CLK cycles after START. The window's first edges are then lost.
The top bench held TEST_EN high from the operating point, so the divider
ran long before START and the case never arose.

Run with TEST_EN and START raised together (hand-run copies of the top
deck), the bench counted right at every corner, 12 for 12.20 at ss_cold and
VTUNE 1.1 V. RST_N was low from t = 0, which reaches the RTL in d_cosim
with no edge, so the asynchronous resets never acted. The divided-clock
side's synchronisers started unknown rather than reset, and the unknown
echo held the window shut until 32 ns, after the divider had started. An
Icarus replay of the run's DIV_CLK edges gave 12 without a reset edge and
10 with one. RST_N now starts high and falls at 0.5 ns. The model-records
runs (crav/records.py) and the d_cosim test case in tests/cases still hold
RST_N low from t = 0. Their TEST_EN is high from the start, so the divided
clock fills the synchronisers before any window, but the reset is not
exercised there either.

With the reset acting, copies of the deck at ss_cold and VTUNE 1.1 V gave
10 (error 2.20) with START and TEST_EN together, 11 (1.20) with START 3 ns
after TEST_EN and 12 (0.20) with 4 ns. With 4 ns every corner and both
VTUNE ends counted within one (worst 0.75 at ff_hot and VTUNE 0.1 V), so
the README and datasheet require START at least 4 ns after TEST_EN, and
the top bench runs every count at that wait (commit 1e9011e). The misuse
stays as the stretch row count_start_with_test_en.

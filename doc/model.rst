Verilog-A model
===============

``model/crav_vco.va`` stands in for the whole macro when a transistor run
would be too long. It integrates the phase from the oscillation frequency,
puts the LO on LO_P and LO_N in antiphase about VDD, and gives the test path's
divided clock as a tone at f/64 on DIV_CLK. It draws the measured supply
current from VDD. Frequency, LO peak and current are each a table of six knots
over VTUNE, interpolated by a shape-preserving piecewise cubic (the
Fritsch-Butland slopes of a monotone Hermite curve) and held at the end
values outside the table. The model is continuous-time only and compiles with
OpenVAF.

The phase is a plain integral that grows to 1e4 rad in 20 ns and to 2e6 rad in
a 16 us window. Its equation is linear, so the solver settles it exactly at
every step and the frequency read from the model's output stays within 1e-8
of the table over 20 ns. We did not need a bounded quadrature pair.

Ports
-----

=======  =========================================================
Pin      Function
=======  =========================================================
VDD      supply, draws the tabulated current to VSS
VSS      ground
VTUNE    tuning voltage, no load
LO_P     VDD + A/2 cos(phase - pi/2)
LO_N     VDD - A/2 cos(phase - pi/2)
DIV_CLK  VDD/2 (1 - cos(phase / 64)), rail to rail
=======  =========================================================

The LO starts a quarter cycle late so that both outputs sit at VDD in the
operating point, and the mixer's coupling capacitors start uncharged as they
do with the transistors. DIV_CLK feeds the counter through the input bridge
of ``benches/counter.inc``.

The model has no AMP_OUT or AMP_REF pins, so its benches and records keep
their netlists. The detector's reading for the model's LO is
``crav.detector.reading(vppd, temp_c)`` with vppd = 2A, the same transfer and
constants that doc/datasheet.rst states.

Parameters
----------

=========================  ======  ==================================================
Parameter                  Unit    Meaning
=========================  ======  ==================================================
vtune1 to vtune6           V       knots, rising
freq1 to freq6             Hz      oscillation frequency at each knot
amplitude1 to amplitude6   V       differential LO peak at LO_P, LO_N
current1 to current6       A       mean current from VDD
lo_on                              0 holds LO_P and LO_N at VDD, DIV_CLK keeps running
ratio                              test-path division, 64
tau                        s       scale of the phase equation, 1 ps
=========================  ======  ==================================================

Fitting and comparison
----------------------

The model bench (``python3 -m crav.model``) runs the vco block at the corner
being judged, on the extracted core, at VTUNE 0.1, 0.3, 0.5, 0.7, 0.9 and
1.1 V. Each run is core, tank, buffer, mixer-input model and the divider with
TEST_EN low, kicked with 5 fC, run for 2.5 ns and read from 2 ns on, two
runs at a time (each ngspice on one thread). Frequency
comes from the rising zero crossings of LO_P - LO_N, the LO peak from its
peak-to-peak value and the current from the VDD source over whole cycles
(IREF is fed from VDD and is included, as in the power bench). The same runs
at 0.2, 0.4, 0.6, 0.8 and 1.0 V are compared with the model there, and
``f_error_pct`` is the largest frequency error over those five points. The
model's own ``f_min_ghz`` and ``f_max_ghz`` come from model runs at 0.1 and
1.1 V, ``lo_vppd`` is its smallest swing at the mixer-input model and
``supply_ma`` its largest current.

The table below comes from ``signoff sim signoff/crav.toml model --corner X``
at each corner (model against the extracted core).

=========  ===========  =========  =========  ========  =========
Corner     f error (%)  f min      f max      LO        supply
=========  ===========  =========  =========  ========  =========
tt         0.19         21.39 GHz  24.46 GHz  0.92 Vpp  8.71 mA
ss_cold    0.11         21.16 GHz  24.22 GHz  0.82 Vpp  8.28 mA
ff_hot     0.13         21.60 GHz  24.19 GHz  0.78 Vpp  8.96 mA
=========  ===========  =========  =========  ========  =========

The error is set by the knot spacing. The curve bends sharply between 0.3 and
0.5 V and again near 1.0 V. At tt, cubics of several kinds (monotone Hermite,
Akima, natural and not-a-knot splines) through the same knots all miss there
by 0.13 to 0.19%. Each block run costs about half a CPU-minute, and the bench
takes 5 to 6 CPU-minutes at a corner.

Records
-------

``make model-records CORNER=tt`` runs the model bench at that corner and then
the model alone, fitted to the bench's knots, into ``doc/records``:

* ``tuning_CORNER.csv`` has frequency, tuning gain (central differences),
  LO swing at the mixer-input model and supply current at 101 VTUNE points
  from 0.1 to 1.1 V.
* ``code_CORNER.csv`` has the code of the counter RTL in d_cosim against the
  expected count f T / 64 for every WSEL at VTUNE 0.1, 0.35, 0.6, 0.85 and
  1.1 V, with the frequency read from the divided clock of the same run.

In the records of ``make model-records CORNER=tt`` every one of the 80 code
runs raised DONE, and every code lies within 0.92 of f T / 64. The code runs
took 25 CPU-minutes.

The code runs hold the LO off, so the time step follows the 360 MHz tone and a
16 us window takes about 35 CPU-seconds. With the LO on, a run at WSEL 2 lost
step with Icarus after a rejected time step, printed "XSPICE time is behind
vtime" and crawled on in ever smaller steps. A run that reports it is stopped and
recorded as failed. Every run that fails stays in its record as a row with its
error.

What the model leaves out
-------------------------

The model has no phase noise, start-up, pulling by the test path or
harmonics, and its divided clock is a sine rather than the converter's CMOS
edges. It runs the divided clock whatever TEST_EN is, because the model has
no TEST_EN pin.

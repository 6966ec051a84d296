CRAV datasheet
==============

CRAV is a 23 GHz LC VCO for IHP SG13G2 with a triple-coupled transformer
tank, a common-source LO buffer and a divide-by-64 test path that ends in a
16-bit counter. Every figure here comes from the sign-off run of
``.ci/run`` (``signoff run signoff/crav.toml``, fixed seeds) on the
schematic with estimated wire loads. None comes from an extracted layout or
from the model, neither of which exists yet.

Corners
-------

=========  =======  ========  ======  ======================
Corner     Process  VDD       Temp.   VCC, res, cap, hbt
=========  =======  ========  ======  ======================
tt         tt       1.2 V     27 C    2.5 V, typical
ss_cold    ss       1.08 V    -40 C   2.25 V, wcs
ff_hot     ff       1.32 V    105 C   2.75 V, bcs
=========  =======  ========  ======  ======================

Tuning
------

.. image:: tune.png

The band runs from 21.1 to 24.1 GHz at ss_cold, 21.4 to 24.5 GHz at tt and
21.6 to 24.3 GHz at ff_hot (tune bench), so 22.5 to 23.5 GHz is covered at
every corner. The tuning range at tt is 13.4%, short of the 14% stretch goal.
The tuning gain near 23 GHz is 4.6 to 4.9 GHz/V (pn bench). The LO swing at
the mixer-input model stays between 0.74 and 1.18 Vppd over the band.

Tank and modes
--------------

The coils are 280, 315 and 70 pH with couplings K12, K13 and K23 of 0.50,
0.02 and 0.22, each with the Q model of the plan (Q 15 at 23 and 69 GHz).
The upper modes sit near 52 and 82 GHz and bracket 3f0 by at least 10.2%
(ss_cold). |Z(3f0)|/|Z(f0)| at the drains is 0.18 at tt, 0.17 at ss_cold and
0.21 at ff_hot, against a target of 0.2 at tt. The pair's gates take the
secondary, so both upper modes are damped with the pair biased (growth ratio
-2.4 to -2.9), and a run forced into the 52 GHz mode returns to the
fundamental at every corner and both VTUNE ends (upper bench). The third
harmonic at the drains is 0.9% to 4.5% of the fundamental (vco bench).

Phase noise
-----------

The estimate at 1 MHz offset with the carrier at 23 GHz is -103.7 dBc/Hz at
tt, -101.9 dBc/Hz at ff_hot and -94.4 dBc/Hz at ss_cold, which misses the
-100 dBc/Hz limit. The parts at ss_cold are:

=====================  ==============
Part                   dBc/Hz
=====================  ==============
tank loss              -112.2
core devices           -110.9
VTUNE source, 50 Ohm   -111.1
tail through pushing   -94.7
=====================  ==============

The tail part dominates because the frequency depends on the tail current
(-1.52 GHz/mA of IREF at ss_cold, against -0.32 at tt and +0.48 at ff_hot).
doc/failures.rst records the attempts so far.

Power, start-up and stress
--------------------------

Core and buffer with their references take 8.68 mW at tt with the test path
off. The test path (divider, converter and their bias) takes 36.8 mW with it
on, and VCC draws no measurable current with it off (-0.16 uA, the
resolution of the power bench). Turning the test path on moves the frequency
by 0.036%. After a 1 ns supply ramp at ss_cold the oscillation reaches 90% of
its amplitude in 2.32 ns, and the tail's gate settles in 1.31 ns (startup
bench). The largest gate-oxide voltage of the pair and varactors is 1.69 V at
ff_hot and VTUNE 0.1 V, above the 1.6 V target of the plan.

Test path
---------

The divide-by-64 keeps every npn13G2 at or under 1.33 V collector-emitter
(ss_cold), with TEST_EN low and both of its edges included. At 26 GHz its
ratio is 63.974 to 63.985 over ten mismatch samples at tt. The converter's
delay is still drifting when the ratio window opens, which leaves the ratio
about 0.02 under 64 (0.11 at ss_cold). In test mode the counter reads
within 0.83 of f x 32 ns / 64 at every corner and both VTUNE ends (top
bench).

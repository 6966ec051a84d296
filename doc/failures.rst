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

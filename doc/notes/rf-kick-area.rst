.. ------------------------------------------------------------------------------
.. rf-kick-area.rst   terminate figure raised by its own kick
.. ------------------------------------------------------------------------------

The kick of the terminate bench moved the bias it was meant to probe
====================================================================

The terminate bench kicks each of its four copies through the 50 ohm
termination once the bias has settled, because ngspice has no noise to start
an oscillation. With a single 2 ps pulse of 1 mV, the typical run printed
ring_pct = 0.107 %, and a first try at 10 mV printed 0.89 %. Neither came from
ringing. In the two copies kicked at RFIN the pulse reached the Q1 bias node
through Cin and Lp, and the collector currents relaxed back over about 2 ns,
so the figure scaled with the pulse area. The kick is now a doublet (+1 mV and
-1 mV, 4 ps in all), whose area is zero. It still excites every mode above a
few GHz, and the same typical run then printed 0.035 %, set by a 118 GHz mode
of the open-output copy in the output match of that time. Both runs are
schematic runs of the whole macro with the ringing window at 0.25 ps.

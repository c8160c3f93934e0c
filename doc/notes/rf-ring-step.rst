.. ------------------------------------------------------------------------------
.. rf-ring-step.rst   ringing window step too coarse at 118 GHz
.. ------------------------------------------------------------------------------

Gear at 0.25 ps damped a 118 GHz mode more than the circuit did
===============================================================

The ringing window of the terminate bench first ran at 0.25 ps steps. In a
typical schematic run, with the output match and cascode of that time, the
open-output copy rang at 118 GHz after the kick and decayed at 0.93 per ns.
The next run, at 0.125 ps, gave 0.30 per ns (the macro may have moved a
little between the two runs). Second-order gear damps a tone per unit time in
proportion to the cube of the step, so about 0.7 per ns of the first figure
came from the integration and the circuit's own damping was near 0.2 per ns.
A mode growing at up to 0.7 per ns would have read as a decaying one. The
window now runs at 0.125 ps, where the integration takes about 0.1 per ns at
118 GHz and about 1 per ns at 200 GHz. The bench takes about 4 minutes at one
corner.

With the cascode and output match of the current schematic the 118 GHz mode
no longer rings, and at tt both steps give the same figure (5.9e-5 %).

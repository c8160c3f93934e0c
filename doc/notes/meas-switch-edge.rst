.. ------------------------------------------------------------------------------
.. meas-switch-edge.rst   mode switch read at the next edge
.. ------------------------------------------------------------------------------

The mode switch measurement refused every run on the extracted core
===================================================================

lp_switch gave no value at any corner of the first sign-off on the drawn
core. meas.switch stopped with "current is still outside final +-1% at the
next edge of v(lp)", while the same bench had read 11.6 ns at tt on the
schematic.

Cause
-----

The measurement ended each level at the next crossing of lp through VDD/2.
lp is driven through 1 kohm with 100 ps edges, and the charge of the lp
buffer's gates and of its supply current reaches the Q2 current in the
output coil about 0.2 ns before that crossing. The last samples of the
level, inside that 0.2 ns, were 1% off the level's final value, so the
settling search found the current still moving at the level's end.

Fix
---

Each level now ends 1 ns ahead of the next crossing, for both the final
window and the settling search. A test keeps a 5% step in the last 0.5 ns
before the edge and expects it to be ignored, and another keeps one 5 ns
before the edge and expects the run to be refused. The tt run of the
sign-off then read 12.7 ns after lp rises and 6.0 ns after it falls.

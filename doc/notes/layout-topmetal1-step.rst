.. ------------------------------------------------------------------------------
.. layout-topmetal1-step.rst   TopMetal1 step at Cb2's top plate
.. ------------------------------------------------------------------------------

A step in TopMetal1 read as a narrow shape
==========================================

The TopMetal1 tabs that carry each rsil's top contact onto Cb2's top plate
first stood 0.12 um above the plate's top edge. The kit's deck reported four
TM1.a errors (1.64 um minimum width) at the two tabs, since the step formed a
0.12 um wide part of the merged shape.

Cb2 is now placed so that its top plate and the tabs end at the same height.

.. ------------------------------------------------------------------------------
.. layout-strip-rounding.rst   shield strips missing from lines
.. ------------------------------------------------------------------------------

Whole lines were drawn without their shield strips
==================================================

The first picture of the macro showed Lp, and others, with no floating
TopMetal1 strips under them, while DRC and LVS passed. A strip is dropped
where it would come within 1.64 um (TM1.b) of other TopMetal1, and a line's
own rails sit exactly 1.64 um beyond its strips' ends. The sum 36 + 1.64 was
compared with 37.64 in floating point, and where it came out a hair larger
every strip of the line was taken to touch its rails. The comparison now
allows 1 nm.

The same picture showed Ls without strips or rails: at 43.5 um it was
shorter than the distance by which a line's strips stayed back from a
junction. Now only the branch of a junction keeps back (Lp from Ls, Lo from
tlo1), on its side of the through line, and the through line keeps its
strips up to the junction's own metal.

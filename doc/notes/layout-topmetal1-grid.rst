.. ------------------------------------------------------------------------------
.. layout-topmetal1-grid.rst   TopMetal1 strap 5 nm under its minimum width
.. ------------------------------------------------------------------------------

A minimum-width strap came out 5 nm narrow
==========================================

With Cb2 in two halves, each rsil's upper contact reaches its half's top
plate through a vertical TopMetal1 strap. The first DRC run of that drawing
(signoff run signoff/lna_core.toml --only drc,lvs) reported one TM1.a error
(1.64 um minimum width) on the strap at Rb2b. In the GDS the strap spanned
66.285 to 67.920 um, 1.635 um wide, while the one at Rb2a was 1.640 um.

The script rounds each edge of a rectangle to the 5 nm grid on its own. The
centre of the Rb2b strap fell between grid points, so its two edges were
rounded inwards, and a strap drawn at exactly the minimum width lost a grid
step.

The straps are now drawn 1.72 um wide, which stays above the minimum after
rounding and still covers the 1.64 um pad of the contact's via stack. The
next run reported no DRC error.

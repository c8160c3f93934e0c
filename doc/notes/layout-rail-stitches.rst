.. ------------------------------------------------------------------------------
.. layout-rail-stitches.rst   ground stitches in the plane's openings
.. ------------------------------------------------------------------------------

Rail stitches fell into openings of the ground plane
====================================================

The same first DRC run of the macro reported 28 TM2.b errors (2 um space)
and 7 TV2.b errors (1.06 um TopVia2 space). The TM2.b errors sat at the ends
of tli1, tlo2 and tvdd, where the ground plane is opened round a pad: each
line's TopMetal1 rail ran on to the line's end, and its TopVia2 stitches
left 2 um islands of TopMetal2 inside the opening. The TV2.b errors sat where
Lo's lower rail passes over the collar of lna_decap, whose own TopVia2 ring
lies on another grid.

Rails are now cut wherever they would reach an opening of the plane or a
leaf's signal metal, and a stitch is left out within 2 um of a leaf's
ground metal. The next run reported neither error.

.. ------------------------------------------------------------------------------
.. layout-slit-grid.rst   ground slits off grid and out of reach
.. ------------------------------------------------------------------------------

Slits of the ground plane were off grid or missing
==================================================

The ground plane's slits are added to the GDS after Magic, on TopMetal2:slit,
by layout/slits.py, which also checks that no TopMetal2 30 um wide is left
without a slit (Slt.c). Its first run found two such places: beside the Cin
section of the input line, where a keep-out for the lines' own slits
stopped the fill's slits, and right of the core, where the fill's fixed grid
put no slit in a 34 um wide strip. The keep-out round Cin was dropped, and
each row of the fill now places a slit at the first allowed position past
the one before rather than on a fixed grid; a last pass adds a slit inside
any square still left.

Spreading the line slits evenly along each rail then gave 104 errors of
topmetal2_slit_Offgrid in the kit's deck, since the spacing was no multiple
of 5 nm. Every slit's edges are now rounded to the 5 nm grid.

With 3 um fill slits the macro's TopMetal2 density was 75.8%, over the
kit's 70% maximum (TM2.d, reported by the density deck). The fill's slits
are now 6 um wide, which gives 66.7%.

.. ------------------------------------------------------------------------------
.. layout-pad-exit.rst   passivation opening too close to the pad edge
.. ------------------------------------------------------------------------------

The pads' TopMetal2 exit was under the kit's recommendation
===========================================================

The first DRC run of the assembled macro (signoff run on its configuration,
--only drc,lvs) reported 30 Pad.fR_TM2 errors, along every edge of the nine
pads. The passivation opening, which Magic writes as both Passiv and dfpad,
was drawn 2.1 um inside the 60 um TopMetal2 pad, the enclosure that Pas.c
asks for. The recommended rule Pad.fR wants 7 um of TopMetal2 beyond the
dfpad edge, and the kit's deck runs recommended rules in sign-off.

The opening is now 7 um inside the pad, 46 um square, which still takes a
probe tip. The next run reported no pad error.

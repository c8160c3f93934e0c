.. ------------------------------------------------------------------------------
.. layout-mos-fingers.rst   joined gates of Magic's MOS generator
.. ------------------------------------------------------------------------------

Joined gates broke Metal2 spacing
=================================

With MPd (eight fingers), MPr (ten) and MNc1 (two) drawn as multi-finger
devices with their gates joined by the generator, the kit's DRC deck
(signoff run signoff/lna_core.toml --only drc) reported 63 M2.b errors. The
generator's Metal2 gate bars carry a 0.23 um wide landing at each gate that
sits 0.15 um from the ends of the source and drain strips, against 0.21 um.

Each finger is now a single-finger device of its own, with the netlist's
total width divided among them; LVS adds the widths of parallel devices, so
the netlist is unchanged. MPd, MPr and MNc1 are drawn as 8, 10 and 2 devices
of 10, 10 and 5 um. The Metal2 errors were gone in the next run.

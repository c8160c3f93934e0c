.. ------------------------------------------------------------------------------
.. layout-contact-cuts.rst   vias lost between Magic and its GDS
.. ------------------------------------------------------------------------------

Vias drawn in Magic were missing from the GDS
=============================================

The first extraction of the drawn core (signoff extract on
signoff/lna_core.toml) found 43 nets against the schematic's 36. Among
them, c1 had lost Rbl, and the first piece of Rbl ended on a net of its own.
At that resistor's top contact the GDS held the Metal3 stub but no Via2.

There were two causes. Magic keeps a contact as a layer of its own, and
painting a metal over it afterwards turns that area back into plain metal.
The stubs were painted after the vias at their feet. Second, the kit's output
rules cut a via only into a contact area at least 0.29 um on each side; the
0.2 um areas drawn at first gave none, silently.

Every contact is now collected while drawing and painted after all metal,
and no contact area is smaller than 0.3 um a side (0.4 um in via stacks,
where Metal3's minimum area also applies). The same extraction then matched.

.. ------------------------------------------------------------------------------
.. layout-ro-supply.rst   Ro's supply end open in the macro
.. ------------------------------------------------------------------------------

Ro's supply end was open
========================

The first LVS of the macro found 18 rppd in the layout against 17 in the
schematic, and a net at Ro's lower head with one rppd end on it. Ro sits
under the corner of the junction no, and its supply end is taken on Metal5
to the vdd wire that runs from nvdd along Lo. That wire's climb beside the
core ended at the height of its run over the core, 15 um below the branch
to Ro, so the branch started in the open.

The climb now continues up to Ro's branch. LVS matched in the next run.
Ro's supply end reaches nvdd through about 430 um of this wire (printed as
the straps Ro_vdd_*), which stands in series with Ro.

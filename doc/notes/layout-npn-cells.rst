.. ------------------------------------------------------------------------------
.. layout-npn-cells.rst   eight-emitter npn13G2 absent from the kit's GDS
.. ------------------------------------------------------------------------------

The kit's GDS holds a single-emitter npn13G2 only
=================================================

The core needs npn13G2 devices with Nx = 8 (both Q1 and Q2 halves, the helper
and the two divider diodes) and one with Nx = 1 (Qref). Magic's own npn
generator draws GDS that the kit's DRC deck refuses, and sg13g2_pr.gds, the
kit's library of device cells, holds npn13G2 with one emitter only.

The wider devices are now drawn by the kit's KLayout PCell library, the one
that drew the cell in sg13g2_pr.gds, by layout/kit_npn.py (Nx = 2 to 10, one
cell each, named npn13G2_nxN). An XOR of the PCell's Nx = 1 against the cell
in sg13g2_pr.gds is empty on every drawing layer; only the pin layers (8/2
and 10/2) differ. Magic reads both files with gds readonly true, so their
layers reach the output unchanged, and the drawn core passes the kit's DRC
deck with seven such eight-emitter cells in it.

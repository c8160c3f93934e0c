# ------------------------------------------------------------------------------
# kit_npn.py   npn13G2 cells from the kit's KLayout PCell
# ------------------------------------------------------------------------------

# sg13g2_pr.gds holds the single-emitter npn13G2 only. The wider ones come
# from the PCell library that drew it, one emitter count a cell, named
# npn13G2_nxN so that they do not clash with the kit's cell.

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

output, counts = sys.argv[1], sorted({int(count) for count in sys.argv[2:]})
if not counts:
    sys.exit("usage: kit_npn.py OUTPUT.gds NX ...")

layout = db.Layout()
layout.dbu = 0.001
for count in counts:
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if variant is None or variant.bbox().empty():
        sys.exit(f"the kit's PCell drew no npn13G2 with Nx = {count}")
    cell = layout.create_cell(f"npn13G2_nx{count}")
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

layout.write(output)

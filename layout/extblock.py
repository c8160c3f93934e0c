# ------------------------------------------------------------------------------
# extblock.py   EXTBlock over the poly resistors of a Magic GDS
# ------------------------------------------------------------------------------

# Magic writes rppd and rsil without EXTBlock (111/0), which the kit's decks
# need to see a resistor at all. It is added over each body (128/0) and its
# contact heads, as the kit's own cells draw it: 0.2 um beyond the poly on
# the sides and 0.18 um beyond the heads.

import sys

import klayout.db as db

source, output = sys.argv[1], sys.argv[2]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
body = layout.layer(128, 0)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body)).merged()
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).merged().interacting(bodies)
    for resistor in bodies.each():
        whole = db.Region(resistor) + heads.interacting(db.Region(resistor))
        box = whole.bbox()
        vertical = box.height() >= box.width()
        grown = box.enlarged(200, 180) if vertical else box.enlarged(180, 200)
        cell.shapes(block).insert(grown)
        added += 1

if added == 0:
    sys.exit(f"{source}: no poly resistor body (128/0) found")
layout.write(output)
print(f"extblock.py: {added} resistor bodies covered")

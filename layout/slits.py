# ------------------------------------------------------------------------------
# slits.py   TopMetal2 slits in the macro's ground plane
# ------------------------------------------------------------------------------

# Magic has no slit layer, so the slits that layout/beglna.tcl lists along
# its lines are added here on TopMetal2:slit (134/24), and the rest of the
# wide ground is slit in rows. A slit is kept only where the kit's
# slit rules allow it: 1 um inside the metal (Slt.f), 1 um from TopVia2
# (Slt.h4), off MIM (Slt.e1) and off pads (Slt.e). The rows' slits keep
# 4 um from every edge of the metal, so that they stay out of the lines'
# gaps. The result must leave no TopMetal2 30 um wide without a slit
# (Slt.c); where it would, the script stops with the places.

import sys

import klayout.db as db

# the lines' slits are 3 um wide; the fill's are 6 um, which also keeps the
# macro's TopMetal2 under the kit's 70% maximum density (TM2.d)
SLIT_LONG  = 18.0
SLIT_SHORT = 6.0
PITCH_X    = 22.0
PITCH_Y    = 16.0
EDGE       = 4.0
WIDE       = 30.0

source, listing, output = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
dbu = layout.dbu


def nm(value):
    return int(round(value / dbu))


def on_grid(value):
    return 5 * int(round(value / dbu / 5.0))


def merged(number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


metal = merged(134)
vias = merged(133)
mim = merged(36)
pads = merged(41)
if metal.is_empty():
    sys.exit(f"slits.py: {source} holds no TopMetal2")

explicit = db.Region()
keeps = db.Region()
with open(listing) as handle:
    for line in handle:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "slit" and len(fields) == 6 and fields[1] == "m7":
            x1, y1, x2, y2 = (on_grid(float(value)) for value in fields[2:])
            explicit.insert(db.Box(x1, y1, x2, y2))
        elif fields[0] == "keep" and len(fields) == 5:
            x1, y1, x2, y2 = (nm(float(value)) for value in fields[1:])
            keeps.insert(db.Box(x1, y1, x2, y2))
        else:
            sys.exit(f"slits.py: {listing}: cannot read '{line.strip()}'")

# ==============================================================================
# Where slits may go
# ==============================================================================

forbidden = vias.sized(nm(1.0)) + mim.sized(nm(0.6)) + pads.sized(nm(2.0))
allowed = metal.sized(-nm(1.0)) - forbidden
wide = (metal - pads).sized(-nm(WIDE / 2.0)).sized(nm(WIDE / 2.0))

kept = db.Region()
dropped = 0
for slit in explicit.each():
    if (db.Region(slit) - allowed).is_empty():
        kept.insert(slit)
    else:
        dropped += 1

fill_allowed = metal.sized(-nm(EDGE)) - forbidden - keeps - kept.sized(nm(2.0))
near_wide = wide.sized(nm(EDGE + SLIT_LONG))
# Rows of slits PITCH_Y apart; along a row each slit is placed at the
# first place allowed at least PITCH_X after the one before.
box = metal.bbox()
centres = fill_allowed.sized(-nm(SLIT_LONG / 2.0), -nm(SLIT_SHORT / 2.0), 2)
fill = db.Region()
y = box.bottom + nm(SLIT_SHORT / 2.0)
while y + nm(SLIT_SHORT / 2.0) <= box.top:
    line = centres & db.Region(db.Box(box.left, y - 1, box.right, y + 1))
    spans = sorted((polygon.bbox().left, polygon.bbox().right) for polygon in line.each())
    x = None
    for a, b in spans:
        c = a if x is None else max(a, x)
        while c <= b:
            slit = db.Box(c - nm(SLIT_LONG / 2.0), y - nm(SLIT_SHORT / 2.0),
                          c + nm(SLIT_LONG / 2.0), y + nm(SLIT_SHORT / 2.0))
            if not (db.Region(slit) & near_wide).is_empty():
                fill.insert(slit)
                x = c + nm(PITCH_X)
                c = x
            else:
                c += nm(1.0)
    y += nm(PITCH_Y)

slits = kept + fill

# ==============================================================================
# Slt.c
# ==============================================================================

# Where a square of solid metal is left, one more slit goes at the first
# allowed place inside it, until none is left or none fits.
def solid(slits):
    return (metal - pads - slits).sized(-nm(WIDE / 2.0)).sized(nm(WIDE / 2.0))


repair = (metal.sized(-nm(EDGE)) - forbidden).sized(-nm(SLIT_LONG / 2.0), -nm(SLIT_SHORT / 2.0), 2)
added = 0
for attempt in range(200):
    room = db.Region()
    for polygon in solid(slits).each():
        room += repair & db.Region(polygon)
    room -= slits.sized(nm(SLIT_LONG / 2.0 + 2.0), nm(SLIT_SHORT / 2.0 + 2.0), 2)
    if room.is_empty():
        break
    c = next(next(room.each()).each_point_hull())
    slits.insert(db.Box(c.x - nm(SLIT_LONG / 2.0), c.y - nm(SLIT_SHORT / 2.0),
                        c.x + nm(SLIT_LONG / 2.0), c.y + nm(SLIT_SHORT / 2.0)))
    added += 1
slits.merge()

left = solid(slits)
if not left.is_empty():
    for polygon in left.each():
        b = polygon.bbox()
        print(f"slits.py: TopMetal2 over {WIDE:g} um wide with no slit at "
              f"({b.left * dbu:.1f}, {b.bottom * dbu:.1f}) to ({b.right * dbu:.1f}, {b.top * dbu:.1f})")
    sys.exit(f"slits.py: {left.count()} places need a slit")

# ==============================================================================
# Slit share of each plate
# ==============================================================================

plates = (metal - pads.sized(nm(2.1))).sized(-nm(17.5)).sized(nm(17.5))
worst = 1.0
for plate in plates.each():
    region = db.Region(plate)
    share = (slits & region).area() / region.area()
    worst = min(worst, share)

layer = layout.layer(134, 24)
top.shapes(layer).insert(slits)
layout.write(output)
density = (metal - slits).area() / top.bbox().area()
print(f"slits.py: {kept.count()} slits along the lines ({dropped} left out by the rules), "
      f"{fill.count() + added} in the fill; lowest share in a plate over 35 um: {100 * worst:.1f}%; "
      f"TopMetal2 density {100 * density:.1f}%")

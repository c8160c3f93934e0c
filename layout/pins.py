# ------------------------------------------------------------------------------
# pins.py   labels and outlines of drawn cells as a Tcl table
# ------------------------------------------------------------------------------

# The macro is assembled from cells that other scripts draw, so their sizes
# and pin positions are read from their GDS here rather than written into
# the macro's script. For each top cell the table holds:
#   bbox(CELL)        x1 y1 x2 y2
#   pins(CELL,NAME)   one entry a label: x y layer, and the extent x1 y1 x2 y2
#                     of its metal in a 0.6 um band across the label
#   islands(CELL)     boxes of the groups of shapes closer than 5 um
#   signal(CELL)      TopMetal2 not joined to a vss label through TopVia2
#                     and TopMetal1, as boxes
#   tm1(CELL)         TopMetal1 boxes, each with vss or other
#   sites(CELL,NAME)  for the labels asked for on the command line: the x of
#                     each point of the label's wire, 0.25 um apart, where a
#                     stack to TopMetal2 keeps the kit's spacings to every
#                     other shape of the cell

import sys

import klayout.db as db

METALS = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "m6", 134: "m7"}
TEXT   = 25

# stack footprint half-sizes and the spacing kept on each layer (um)
FOOTPRINT = {10: (0.2, 0.21), 30: (0.2, 0.21), 50: (0.2, 0.21), 67: (0.35, 0.21),
             126: (1.0, 1.64), 134: (1.0, 2.0)}


def um(value):
    return f"{value:.3f}"


def region(layout, cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    found = []
    for number, name in METALS.items():
        for datatype in (TEXT, 0, 2):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    found.append((shape.text.string, point.x, point.y, number, name))
    return found


def band_extent(metal, x, y, dbu):
    half = int(0.3 / dbu)
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    wire = metal.interacting(probe)
    band = wire & db.Region(db.Box(wire.bbox().left, y - half, wire.bbox().right, y + half))
    box = band.interacting(probe).bbox()
    return box


def vss_metal(layout, cell, points):
    tm2 = region(layout, cell, 134)
    tm1 = region(layout, cell, 126)
    via = region(layout, cell, 133)
    probes = db.Region()
    for x, y in points:
        probes.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    ground2 = tm2.interacting(probes)
    ground1 = db.Region()
    while True:
        grown1 = tm1.interacting(via & ground2)
        grown2 = tm2.interacting(via & grown1) + ground2
        grown2.merge()
        if grown2.count() == ground2.count() and grown1.count() == ground1.count():
            break
        ground1, ground2 = grown1, grown2
    return tm2 - ground2, tm1.interacting(ground1)


def sites(layout, cell, metal, x, y, dbu):
    wire = metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    box = wire.bbox()
    others = {}
    for number in FOOTPRINT:
        others[number] = region(layout, cell, number)
    free = []
    step = int(0.25 / dbu)
    for xs in range(box.left + int(1.0 / dbu), box.right - int(1.0 / dbu) + 1, step):
        clear = True
        for number, (half, space) in FOOTPRINT.items():
            reach = int((half + space) / dbu) - 1
            probe = db.Region(db.Box(xs - reach, y - reach, xs + reach, y + reach))
            if not (others[number] & probe).is_empty():
                clear = False
                break
        if clear:
            free.append(xs * dbu)
    return free


def main():
    output = sys.argv[1]
    wanted = [item.split(":") for item in sys.argv[2:] if ":" in item]
    files = [item for item in sys.argv[2:] if ":" not in item]
    lines = ["# written by layout/pins.py from " + " ".join(files)]
    for path in files:
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        name = cell.name
        dbu = layout.dbu
        box = cell.dbbox()
        lines.append(f"set bbox({name}) {{{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}}}")

        found = labels(layout, cell)
        vss_points = []
        for text, x, y, number, metal in found:
            extent = band_extent(region(layout, cell, number), x, y, dbu)
            lines.append(f"lappend pins({name},{text}) {{{um(x * dbu)} {um(y * dbu)} {metal} "
                         f"{um(extent.left * dbu)} {um(extent.bottom * dbu)} "
                         f"{um(extent.right * dbu)} {um(extent.top * dbu)}}}")
            if text == "vss":
                vss_points.append((x, y))

        everything = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype == 0:
                everything += db.Region(cell.begin_shapes_rec(index))
        gap = int(2.5 / dbu)
        lines.append(f"set islands({name}) {{}}")
        for island in everything.sized(gap).merged().each():
            b = island.bbox()
            lines.append(f"lappend islands({name}) {{{um((b.left + gap) * dbu)} {um((b.bottom + gap) * dbu)} "
                         f"{um((b.right - gap) * dbu)} {um((b.top - gap) * dbu)}}}")

        signal, ground1 = vss_metal(layout, cell, vss_points)
        lines.append(f"set signal({name}) {{}}")
        for polygon in signal.each():
            for part in polygon.decompose_trapezoids():
                b = part.bbox()
                lines.append(f"lappend signal({name}) {{{um(b.left * dbu)} {um(b.bottom * dbu)} "
                             f"{um(b.right * dbu)} {um(b.top * dbu)}}}")
        lines.append(f"set tm1({name}) {{}}")
        for polygon in region(layout, cell, 126).each():
            b = polygon.bbox()
            kind = "vss" if not (ground1 & db.Region(polygon)).is_empty() else "other"
            lines.append(f"lappend tm1({name}) {{{um(b.left * dbu)} {um(b.bottom * dbu)} "
                         f"{um(b.right * dbu)} {um(b.top * dbu)} {kind}}}")

        for cell_name, text in wanted:
            if cell_name != name:
                continue
            matches = [item for item in found if item[0] == text]
            if not matches:
                sys.exit(f"pins.py: {name} has no label {text}")
            _, x, y, number, _ = matches[0]
            free = sites(layout, cell, region(layout, cell, number), x, y, dbu)
            lines.append(f"set sites({name},{text}) {{{' '.join(um(v) for v in free)}}}")

    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"pins.py: {len(files)} cells to {output}")


if __name__ == "__main__":
    main()

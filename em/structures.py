#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# structures.py   S-CPW test structures for the field solver
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import gdspy

ROOT = Path(__file__).resolve().parents[1]

# GDS layers as gds2palace reads them
TOPMETAL2 = 134
TOPMETAL1 = 126
TOPVIA2   = 133
PORT      = 201

# ==============================================================================
# Cross-section (um)
# ==============================================================================

# Signal and gaps set Z0 at 45.0 ohm. Solved at 50 and 400 um (runs/em.txt,
# prototype solves of this session): 14 um signal in 12 um gaps gave 43.8 ohm
# and eeff 7.67; 16 in 16 gives 45.0 ohm and eeff 8.75, with a Q of 14.1.
SIGNAL    = 16.0
GAP       = 16.0

# Ground plates stay under 35 um wide, so the slit rule Slt.i does not apply.
GROUND    = 26.0

# Floating TopMetal1 strips, the metal nearest the signal (2.8 um under
# TopMetal2), at the kit's minimum width and space (TM1.a, TM1.b), so that the
# strip layer covers half of the area under the line. Strips of 2.5 um at
# 4.14 um pitch added no capacitance and lowered the Q from 13.1 to 11.9.
STRIP     = 1.64
PITCH     = 3.28

# Strips reach 12 um under each ground, where they couple to it through the
# same 2.8 um of oxide.
OVERLAP   = 12.0

# TopMetal1 rails under the outer part of each ground, one TM1.b space from
# the strip ends, stitched to the ground by a row of TopVia2 (TV2.a 0.9 um,
# TV2.b 1.06 um, enclosure 0.5 um by TV2.c and TV2.d).
RAIL_GAP  = 1.64
VIA       = 0.9
VIA_PITCH = 3.92

# TopMetal1 bar beyond each open end of the line joins the two grounds, so
# that a port across one gap drives the coplanar mode.
BAR       = 2.0
BAR_SPACE = 2.0

# Ports overlap the signal and the ground by 0.1 um. An overlap of 1 um put
# 1.4 dB of loss into the ports of a 100 um line.
PORT_LEN     = 2.0
PORT_OVERLAP = 0.1

Y_SIGNAL = SIGNAL / 2
Y_GROUND = Y_SIGNAL + GAP
Y_OUTER  = Y_GROUND + GROUND
Y_STRIP  = Y_GROUND + OVERLAP
Y_RAIL   = Y_STRIP + RAIL_GAP


# ==============================================================================
# Drawing
# ==============================================================================

def box(cell, x1, y1, x2, y2, layer):
    cell.add(gdspy.Rectangle((x1, y1), (x2, y2), layer=layer))


def grounds(cell, x1, x2):
    for side in (1, -1):
        box(cell, x1, side * Y_GROUND, x2, side * Y_OUTER, TOPMETAL2)


def strips(cell, x1, x2):
    count = 0
    x = x1
    while x + STRIP <= x2:
        box(cell, x, -Y_STRIP, x + STRIP, Y_STRIP, TOPMETAL1)
        x += PITCH
        count += 1
    return count


def rails(cell, x1, x2):
    middle = (Y_RAIL + Y_OUTER) / 2
    for side in (1, -1):
        box(cell, x1, side * Y_RAIL, x2, side * Y_OUTER, TOPMETAL1)
        x = x1 + 1.0
        while x + VIA <= x2 - 1.0:
            box(cell, x, side * middle - VIA / 2, x + VIA, side * middle + VIA / 2, TOPVIA2)
            x += VIA_PITCH


def open_end(cell, x_bar):
    """TopMetal1 bar under both grounds past an open end, tied up by TopVia2."""
    box(cell, x_bar, -Y_OUTER, x_bar + BAR, Y_OUTER, TOPMETAL1)
    for side in (1, -1):
        y = Y_GROUND + 1.0
        while y + VIA <= Y_OUTER - 1.0:
            y1, y2 = sorted((side * y, side * (y + VIA)))
            box(cell, x_bar + (BAR - VIA) / 2, y1, x_bar + (BAR + VIA) / 2, y2, TOPVIA2)
            y += 2 * VIA_PITCH


def port(cell, number, x1):
    box(cell, x1, Y_SIGNAL - PORT_OVERLAP, x1 + PORT_LEN, Y_GROUND + PORT_OVERLAP, PORT + number - 1)


def line(length, ports):
    """A line from x = 0 to length with a port at x = 0, and either a second
    port (two-port) or a short to both grounds (one-port stub) at the far end."""
    cell = gdspy.Cell("scpw")
    edge = BAR_SPACE + BAR + 0.5

    box(cell, 0, -Y_SIGNAL, length, Y_SIGNAL, TOPMETAL2)
    if ports == 2:
        grounds(cell, -edge, length + edge)
        rails(cell, 0, length)
        open_end(cell, -BAR_SPACE - BAR)
        open_end(cell, length + BAR_SPACE)
        port(cell, 1, 0)
        port(cell, 2, length - PORT_LEN)
    else:
        # the short where the coil's cap_cmim sits: signal and both grounds
        # joined by a TopMetal2 bar across the line's whole width
        grounds(cell, -edge, length)
        box(cell, length, -Y_OUTER, length + BAR, Y_OUTER, TOPMETAL2)
        rails(cell, 0, length)
        open_end(cell, -BAR_SPACE - BAR)
        port(cell, 1, 0)

    count = strips(cell, BAR_SPACE, length - BAR_SPACE)
    return cell, count


# ==============================================================================
# Coil lengths as drawn in the netlist
# ==============================================================================

def netlist_length(path, instance):
    """The len= of one instance in a SPICE file of ip/, in um."""
    text = (ROOT / path).read_text()
    found = re.findall(rf"^{instance}\s.*\blen=([0-9.]+)u\b", text, flags=re.M)
    if len(found) != 1:
        sys.exit(f"structures: {path} holds {len(found)} instances {instance} with len=...u, not one")
    return float(found[0])


COILS = {
    "lp": ("ip/match_in.spice",  "XLp", 1),
    "lo": ("ip/match_out.spice", "XLo", 1),
    "ls": ("ip/match_in.spice",  "XLs", 2),
}


def main():
    parser = argparse.ArgumentParser(description="S-CPW test structure as GDS")
    parser.add_argument("structure", help="line:LENGTH_UM, or a coil: lp, lo or ls")
    parser.add_argument("gds")
    args = parser.parse_args()

    if args.structure.startswith("line:"):
        length, ports = float(args.structure[5:]), 2
    elif args.structure in COILS:
        path, instance, ports = COILS[args.structure]
        length = netlist_length(path, instance)
    else:
        sys.exit(f"structures: unknown structure {args.structure}")
    if length <= 2 * BAR_SPACE + STRIP:
        sys.exit(f"structures: {length} um is too short for one strip")

    cell, count = line(length, ports)
    library = gdspy.GdsLibrary(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(args.gds)
    print(f"structures: {args.structure} {length:g} um, {ports}-port, {count} strips, "
          f"{2 * Y_OUTER:g} um wide")


if __name__ == "__main__":
    main()

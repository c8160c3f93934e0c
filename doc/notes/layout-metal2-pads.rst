.. ------------------------------------------------------------------------------
.. layout-metal2-pads.rst   generator pads under Metal2's minimum area
.. ------------------------------------------------------------------------------

Gate and resistor pads were under Metal2's minimum area
=======================================================

The first DRC run of the drawn core reported 58 M2.d errors (0.144 um2
minimum area). The ones read back were the Metal2 landings that Magic's
generator puts at both ends of a single-finger MOS gate (0.23 by 0.29 um).
The generator's rppd contact pads (0.36 by 0.37 um, 0.133 um2) are under the
limit too wherever the script adds no Metal2 of its own.

Each such pad is now lengthened outwards by the script, away from the
source and drain strips. A first try that widened the gate landing to the
via's 0.3 um left it 0.204 um from the strips (M2.b), so the gate via now sits
on the lengthened part, 0.4 um above the landing's centre.

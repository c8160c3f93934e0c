.. ------------------------------------------------------------------------------
.. core-straps.rst   strap inductance of the core held outside it
.. ------------------------------------------------------------------------------

The core's RF straps had no inductance in any run
=================================================

Magic extracts no inductance, so the straps inside lna_core from its RF pins
to the devices would vanish once the extracted core replaces the schematic.
Each pH in Q1's emitter costs about 0.2 dB of S21, and each pH in Cb2's loop
took about 0.6 ohm from the resistance into c2. Until now the schematic had
no strap either, only the planned 15 pH access at each pin.

Fix
---

Each strap is an inductance and a Rparasitic in ip/stage.spice, in series
with its pin, so it stays when the core is extracted. The lengths are
estimates for the drawn core of the plan (Q1 halves either side of Qref, Q2
above Q1, Cb2 halves at the Q2 bases) and will be replaced by the drawn
lengths. The inductance is 0.47 pH/um, the S-CPW planning value Z0
sqrt(eeff)/c at 45 ohm and eeff of 10. The narrow-strip formula gives
0.46 pH/um for a 4 um Metal5 strap 5 um above a Metal1 ground plane. R is
88 mohm/sq, the sheet resistance of Metal2 to Metal5 in the kit's
interconnect table, times the squares, and vias are left out.

.. list-table::
   :header-rows: 1

   * - Element
     - Path
     - Length, width, paths
     - L
     - R
   * - Xsb1
     - pin to each Q1 half's base
     - 10 um, 4 um, 2
     - 2.35 pH
     - 0.11 ohm
   * - Xse1
     - each Q1 half's emitter to the pin, then the 15 pH access
     - 5 um, 8 um, 2
     - 1.18 pH
     - 0.03 ohm
   * - Xagb2
     - each Q2 base through its rsil to its half of Cb2, and the via stack
     - 10 um, 4 um, 2
     - 2.35 pH
     - 0.11 ohm
   * - Xsc2
     - both Q2 collectors to the pin
     - 8 um, 4 um, 2
     - 1.88 pH
     - 0.09 ohm

On the schematic, b1, e1 and c2 carried wire loads of 4, 3 and 4 fF until
the core was drawn; the extracted netlist now carries their capacitance. The pins of the core keep their names, so the benches that probe
b1, e1 and c2 read the device terminals.

With the straps in, S22 at slow_cold and slow_hot peaked at 32 GHz (-8.23
and -8.58 dB), and S21 at slow_hot fell from 13.78 to 13.19 dB. Of that
0.6 dB, the shorter Cb2 loop took 0.28 dB, the emitter strap 0.13 dB, the
wire loads 0.11 dB and the base strap 0.04 dB. The match was then centred
again over the four corners: Lo from 246 to 232 pH, Cout from 94 to 105 fF
and Ls from 33.5 to 24 pH. Lp stays at 164 pH, because each pH less raised
the noise figure at slow_hot by about 0.02 dB. The sparam and noise runs on
the schematic gave the figures below, before the straps and after the
straps and the new match.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - S21 at slow_hot
     - 13.78 dB
     - 13.23 dB
   * - worst S11, 28 to 32 GHz
     - -9.77 dB (slow_hot)
     - -10.16 dB (slow_hot)
   * - worst S22, 28 to 32 GHz
     - -9.09 dB (slow_cold)
     - -9.51 dB (slow_cold)
   * - noise figure at slow_hot
     - 3.99 dB
     - 3.96 dB

The run that shows the gain is ``signoff sim signoff/beglna.toml sparam
--corner slow_hot --samples 0``.

Sized from the drawn core
-------------------------

The drawn core put the eight Q1 and Q2 instances in a 75 um row, so the
estimates above were short (the review of the changed plan, case C4). Each
strap now follows the strap table at the top of the layout script. A bus
that feeds equal taps counts as each segment's length times the square of
its share of the current, which gives 17.05 um for a 38.5 um bus with four
taps. The sheet resistances are the kit's extraction values: Metal1 110,
Metal2 to Metal5 88 and TopMetal1 18 mohm/sq. The via stack of each Cb2 half
is counted as one 5 um path.

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn path
     - L
     - R
   * - b1
     - 4.8 um exit, 17.05 um bus each side, base fingers
     - 6.4 pH
     - 0.64 ohm
   * - e1
     - eight 8.49 um Metal3 bars, then the 15 pH access
     - 0.5 pH
     - 0.03 ohm
   * - gb2
     - per half 4.13 um base bus, 11.8 um TopMetal1, Metal5 and via stack
     - 3.7 pH
     - 0.22 ohm
   * - c2
     - collector strips, 17.05 um plate each side, 15.2 um Metal3 exit
     - 11.3 pH
     - 0.83 ohm

With these straps the extracted core moved the match, and it was centred
again (the note on the match on the extracted core).

.. ------------------------------------------------------------------------------
.. leaf-straps.rst   drawn leaves, their straps and the output's detuning
.. ------------------------------------------------------------------------------

The drawn output leaf put 42 fF on Q2's collector and detuned the output
========================================================================

Every kit device outside lna_core now sits in one of three leaf blocks,
lna_input (Cin, Cb1, Rdb, Cdb), lna_output (Rser, Ro, Cout) and lna_decap
(Cdd, Rdd, Cddp), each drawn by layout/leaves.tcl and signed off on its own.
Once the macro's benches took the extracted leaves, the sparam runs read S22
of -3.0 to -3.7 dB at every corner, against -8 dB, and S21 of 10.35 dB at
slow_hot, against 11 dB.

1 Leaves and straps
===================

Cb1, Cdb and Cdd (36.5 um) and Cddp (73 um) were over Magic's 30 um plate
limit, so each became equal parallel plates: two of 25.8 um for each 2 pF
and six of 29.77 um for Cddp. The kit's cap_cmim model gives the same
capacitance within 0.2%, and its 55 mohm in series with every cell is
halved for each 2 pF. That alone raised S21 at slow_hot from 11.71 to
11.73 dB. With the single plates back in the same netlists, the sparam run
at slow_hot read exactly as on the version before, so the move of Rser and
c2's access from the stage to the output match changed nothing.

Magic extracts no inductance. Each strap and plate that the layout script
prints therefore stands outside its leaf as R and L, in series with the pin
that carries its current, at 0.47 pH/um as for the core. A plate counts its
whole side, which gives 12.1 pH for a 25.8 um plate, where the plate term of
the kit's cap_rfcmim model gives 9.6 pH. Rser's heads take the resistor's
current along their whole 60 um, so each half counts as a third of its
length, as a bus with many equal taps does. The table lists the elements
per pin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Drawn path
     - L
     - R
   * - lna_input ti
     - Cin's 29 um plate on TopMetal2
     - 13.6 pH
     - 11 mohm
   * - lna_input na
     - Cin's bottom plate, 10 um of Metal5
     - 4.7 pH
     - 55 mohm
   * - lna_input nb
     - Cb1's two 25.8 um plates in parallel
     - 6.1 pH
     - 5 mohm
   * - lna_input vss
     - TopMetal1 collar round Cb1's bottom plates
     - 1.9 pH
     - under 1 mohm
   * - lna_output c2
     - Rser's lower head
     - 2.4 pH
     - 31 mohm
   * - lna_output c2r
     - Rser's upper head, 15.85 um of TopMetal2 feed
     - 9.8 pH
     - 50 mohm
   * - lna_output no
     - 10 um of TopMetal2 feed, Cout's 10.4 um plate
     - 9.6 pH
     - 18 mohm
   * - lna_output to
     - Cout's bottom plate, 8.2 um of Metal5
     - 3.9 pH
     - 62 mohm
   * - lna_decap vdd
     - Cdd's two 25.8 um plates in parallel
     - 6.1 pH
     - 5 mohm
   * - lna_decap vss
     - TopMetal1 collar round Cdd's bottom plates
     - 1.9 pH
     - under 1 mohm

The dampers' straps (Rdb's and Rdd's feeds and heads, and Cdb's and Cddp's
plates) join two devices inside a leaf, where no pin reaches them, so they
are left out. Put back into the schematic as 45 pH in series with Rdb and
61 pH with Rdd, the sums of their printed lengths, they left mu above 1 GHz
at 1.0008 (fast_cold) and 1.0016 (slow_hot), moved S21 by 0.12 dB at most at
those corners and raised the noise figure at slow_hot from 4.14 to 4.20 dB.

2 Cost
======

The figures below come from ``signoff sim signoff/beglna.toml sparam
--corner CORNER --samples 0`` and ``noise --corner slow_hot``, on the
extracted core, at each step. The first column is the version before the
leaves, with single plates. In the next two the leaves are simulated from
their schematics, and in the last from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Split plates
     - With straps
     - Leaves extracted
   * - S21 at slow_hot
     - 11.71 dB
     - 11.73 dB
     - 12.10 dB
     - 10.35 dB
   * - S21 at tt
     - 14.46 dB
     - 14.47 dB
     - 14.89 dB
     - 13.35 dB
   * - worst S11, 28 to 32 GHz
     - -10.89 dB (slow_hot)
     - -10.90 dB (slow_hot)
     - -11.56 dB (slow_hot)
     - -10.95 dB (slow_hot)
   * - worst S22, 28 to 32 GHz
     - -9.56 dB (slow_cold)
     - -9.56 dB (slow_cold)
     - -7.52 dB (slow_cold)
     - -3.02 dB (slow_cold)
   * - noise figure at slow_hot
     - 4.34 dB
     - 4.33 dB
     - 4.14 dB
     - 4.02 dB
   * - resistance into c2, fast_cold
     - 4.10 ohm
     - 4.10 ohm
     - 4.09 ohm
     - 2.90 ohm

The straps act mainly through the two shorts. Cb1 and Cdd read about
2.4 ohm capacitive alone, and their plates and feeds take each short to
about 1 ohm, so Lp and Lo grow a little at 30 GHz. The input then sits nearer
the noise match, and the output band moves down, by about 1 dB of S22 for
each ohm of reactance at Lo's cold end. The leaf rows hold all three shorts
and the series arm at every corner (SIGNOFF PASS on each leaf's
configuration).

3 Cause
=======

The extracted lna_output holds 18 fF from c2 and 23 fF from c2r to the
substrate, and 16 fF across Rser. They come from Rser's heads, which carry
the resistor's current on Metal3 and Metal4 plates of its full 60 um width
and 6.6 um height, and from the stack up to TopMetal2 over the upper head.
Both nodes sit on the output tank, through Rser, the 15 pH access and 30 um
of line from the node that Lo resonates with about 140 fF. With those two
capacitors added to the schematic leaf, S22 at slow_hot read -3.77 dB,
against -8.11 dB without them, so they account for the loss. The extracted
lna_input adds 16 fF at na. With the other two leaves extracted and
lna_output from its schematic, the worst S11 at slow_hot read -10.00 dB,
against -11.56 dB with all three from their schematics.

4 Fix
=====

Rser was narrowed from 60 to 40 um, about 5 ohm in place of 3.3 ohm, which
shortens its heads and their plates by a third and still carries 6 mA at
0.22 mA/um. Lo was then centred at 291 um between slow_cold and fast_cold,
with Q2 as extracted and as drawn, and Ro's drawn return to the supply node
(426 um of Metal4 and Metal5) was added to the netlist. The tries, all on
the extracted core and leaves at the four corners, nominal (``signoff sim
signoff/beglna.toml sparam --samples 0``): with Rser at 60 um, Lo at 290 um
read S22 of -6.76 dB at slow_cold and 260 um read -7.64 dB at fast_cold, so
no length held both; with Rser at 30 um, 300 um read -9.24 dB at worst and
S21 12.06 dB at slow_hot; with Rser at 40 um, 295 um read -9.67 dB at
worst and 12.24 dB. Over the seeds, 295 um read -8.81 dB as extracted but
-7.92 dB with Q2 as drawn, and 288 um -8.15 and -8.72 dB, so 291 um was
kept. The sign-off run of this version reads S22 of -9.41 dB nominal and
-8.56 dB over the seeds, and c2_margin 4.18 ohm at fast_cold (extracted
core and leaves).

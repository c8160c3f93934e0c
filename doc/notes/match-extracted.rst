.. ------------------------------------------------------------------------------
.. match-extracted.rst   input and output match on the extracted core
.. ------------------------------------------------------------------------------

S11 and S22 missed -8 dB once the core was extracted
====================================================

With the drawn core in every bench, the nominal sparam runs read a worst S22
of -6.82 dB at slow_hot and -6.54 dB at slow_cold, and S11 reached -8.65 dB
at slow_hot. S21 at slow_hot fell to 12.23 dB.

1 Cause
=======

The extracted wiring adds about 15 fF from b1 to ground and 8 fF from b1 to
e1, and 12 fF from c2 to ground with 10 fF more to c1, gb2 and vb2. Both
resonances moved down. The S11 minimum sat at 24 to 27 GHz and the S22
minimum at 27 to 28.6 GHz over the four corners.

2 Fix
=====

The match was centred again over the four corners on the extracted core,
first on the nominal runs and then with the 20 mismatch seeds at each corner.
The input takes a larger Cin and less Ls and Lp, and the output a smaller Lo
and a larger Cout. Ro was lowered to widen S22 over the seeds, whose spread
at fast_cold reaches 1.9 dB. The table lists each change.

.. list-table::
   :header-rows: 1

   * - Element
     - Before
     - After
   * - Cin
     - 24.9 um square (0.93 pF)
     - 29 um square (1.26 pF)
   * - Lp
     - 164 pH
     - 150 pH
   * - Ls
     - 24 pH
     - 6 pH
   * - Lo
     - 226 pH
     - 196 pH
   * - Ro
     - 2.8 um (400 ohm)
     - 2.35 um (about 345 ohm)
   * - Cout
     - 8.6 um square (111 fF)
     - 9.4 um square (133 fF)

Lp at 144 pH gave a worst nominal S11 0.5 dB lower but a noise figure of
4.30 dB at slow_hot, so 150 pH was kept. With Ro at 2.8 um, Lo at 194 pH and
Cout at 9.4 um, the worst seed read -8.07 dB at fast_cold and -8.59 dB at
slow_cold, so Ro was lowered at a cost of 0.2 dB of S21.

3 Result
========

The sparam runs with their 20 seeds (extracted core) read as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S21 lowest seed (dB)
     - S11 (dB)
     - S11 worst seed (dB)
     - S22 (dB)
     - S22 worst seed (dB)
   * - tt
     - 15.04
     - 14.63
     - -12.55
     - -11.47
     - -12.79
     - -11.28
   * - slow_hot
     - 12.28
     - 11.84
     - -10.71
     - -9.79
     - -10.43
     - -9.30
   * - slow_cold
     - 15.90
     - 15.57
     - -11.25
     - -10.35
     - -9.72
     - -8.71
   * - fast_cold
     - 17.81
     - 17.46
     - -16.27
     - -13.19
     - -10.68
     - -8.84

The noise figure (noise bench, extracted core) went from 3.95 to 4.19 dB at
slow_hot, and is 2.46 dB at slow_cold, 3.08 dB at tt and 2.04 dB at
fast_cold. The terminate bench rings at 1.4e-5 % at fast_cold and 2.1e-4 %
at slow_cold. The runs that show the repair are
``signoff sim signoff/beglna.toml sparam --corner slow_cold`` and the same at
fast_cold, where S22 over the seeds is closest to its limit.

4 Q2 as extracted
=================

The extracted netlist holds Q2 as two npn13G2 of eight emitters, one for
each base resistor, where eight instances of two emitters are drawn. Q1 is
kept as drawn. Signoff rebuilds each npn13G2 from its emitters and, when the
emitter count of one terminal set equals an Nx found elsewhere in the
schematic (eight, for Qh, Qd1 and Qd2), makes a single device of it. The
two forms differ in the substrate capacitance at c2 and in the number of
mismatch draws.

With every Q2 instance restored as drawn in a copy of the nominal sparam
runs, the new match reads a worst S22 of -8.77 dB at slow_hot and -8.26 dB
at slow_cold (against -10.43 and -9.72 dB as extracted), with S22's minimum
0.6 GHz lower. With a seed spread near 1 dB, S22 would likely miss -8 dB at
slow_cold. The sign-off rows are met as extracted, but the drawn core carries
about 1.5 dB less S22 margin at the slow corners until the extraction keeps
the drawn instances.

5 Output match centred for both forms
=====================================

make asdrawn now runs the sparam rows on a copy of the extracted netlist in
which asdrawn/split_q2.tcl splits Q2 back into the eight instances drawn. On
the match of section 3 it read S22 over the seeds of -7.92 dB at slow_cold
(sample 16), against -8 dB, while the sign-off form read -8.71 dB. The form
that is drawn resonates lower, and fast_cold, which resonates highest, moves
the other way, so Lo alone trades one corner for the other.

Each change below was run as `signoff sim asdrawn/asdrawn.toml sparam` and
`signoff sim signoff/beglna.toml sparam` at the four corners with the 20
seeds. The figures are the worst seed of S22 and the lowest seed of S21.

.. list-table::
   :header-rows: 1

   * - Lo, Cout, Ro length
     - S22, Q2 as drawn
     - S22, as extracted
     - S21, Q2 as drawn
   * - 196 pH, 9.4 um, 2.35 um
     - -7.92 dB slow_cold
     - -8.71 dB slow_cold
     - 11.50 dB slow_hot
   * - 192 pH, 9.4 um, 2.35 um
     - -8.48 dB slow_cold
     - -8.14 dB fast_cold
     - 11.49 dB
   * - 188 pH, 9.4 um, 2.35 um
     - -9.12 dB slow_cold
     - -7.51 dB fast_cold
     - 11.48 dB
   * - 192 pH, 9.8 um, 2.35 um
     - -8.22 dB slow_cold
     - -8.52 dB fast_cold
     - 11.46 dB
   * - 192 pH, 9.6 um, 2.35 um
     - -8.35 dB slow_cold
     - -8.35 dB fast_cold
     - 11.48 dB
   * - 192 pH, 9.6 um, 2.2 um
     - -8.52 dB slow_cold
     - -8.52 dB fast_cold
     - 11.40 dB

The last line is kept: Lo 192 pH, Cout 9.6 um and Ro 2.2 um (about 325 ohm),
with 0.52 dB of S22 over the seeds in both forms at the cost of 0.1 dB of
S21. The nominal runs of sparam, sparam_wide, noise, amplify and terminate on
the extracted core at the four corners hold every row (S21 12.15 dB and S11
-10.69 dB at slow_hot, S22 -10.18 dB at fast_cold, K 2.28 to 200 GHz, noise
figure 4.19 dB at slow_hot).

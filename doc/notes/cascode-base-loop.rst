.. ------------------------------------------------------------------------------
.. cascode-base-loop.rst   K below 1 from 85 to 182 GHz at fast_cold
.. ------------------------------------------------------------------------------

K fell below 1 from 85 to 182 GHz through Cb2's return
======================================================

The sparam_wide run (0.1 to 200 GHz, 2000 points) of the schematic at
fast_cold gave K of -0.35 at 134 GHz and mu of 0.59 at 121 GHz, with K under
1 from 85 to 182 GHz. slow_cold reached K of 0.79 at 115 GHz and tt 1.03 at
119 GHz. The sparam rows, which stop at 60 GHz, all held.

Cause
-----

An sp run of the core with the output match replaced by a 50 ohm port at
c2's access, input match in place, gave the resistance into c2 (the c2_port
bench now makes this run and prints its minimum from 40 to 200 GHz). At
fast_cold it was near zero from 90 to 120 GHz and -0.38 ohm at 104 GHz,
with the rest of the output network nearly lossless there. The loop is Q2's
base through its rsil and Cb2 to the ground plane, whose 15 pH return made
the base inductive above the loop's resonance. The same runs with less
inductance in that return alone gave the figures below.

.. list-table::
   :header-rows: 1

   * - Cb2 return
     - K minimum, 0.1 to 200 GHz
     - Resistance into c2, 40 to 200 GHz
   * - 15 pH
     - -0.35 at 134 GHz
     - -0.38 ohm at 104 GHz
   * - 10 pH
     - 0.36 at 149 GHz
     - 2.49 ohm at 129 GHz
   * - 5 pH
     - 2.09 at 150 GHz
     - 4.05 ohm at 200 GHz
   * - 2 pH
     - 2.12 at 38 GHz
     - 5.10 ohm at 200 GHz

Fix
---

Cb2 is now two 0.175 pF cap_cmim, each drawn against its Q2 base with its
bottom plate on a via stack to the ground plane, so the two loops run in
parallel. Each loop is estimated at 5 um of strap from the base through the
rsil to the plate and 5 um of via stack, 2.35 pH for the pair at 0.47 pH/um.
That loop is the gb2 element in beglna, which replaces the 15 pH return. The
rsils stay at 10 ohm each, because less lowered both the margin and S21.

With every strap of the core in place and the match centred again, the
resistance into c2 falls steadily to 3.97 ohm at 200 GHz at fast_cold and
stays between 3.6 and 4.1 ohm up to 400 GHz. The wide K minimum now lies
between 36 and 42 GHz everywhere. The table gives r_c2_min_ohm of c2_port
and k_min of sparam_wide on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resistance into c2
     - K minimum, 0.1 to 200 GHz
   * - tt
     - 5.32 ohm
     - 2.66
   * - slow_hot
     - 6.86 ohm
     - 3.27
   * - slow_cold
     - 4.95 ohm
     - 2.35
   * - fast_cold
     - 3.97 ohm
     - 2.21
   * - fast_cold at 2.0 V and 85 C
     - 5.48 ohm
     - 2.85
   * - fast_cold, res and cap wcs, hbt bcs
     - 3.40 ohm
     - 2.07
   * - slow_hot, res and cap bcs, hbt wcs
     - 6.95 ohm
     - 3.56

The loop must stay near its estimate once drawn. At fast_cold twice the
estimate (4.7 pH) left 3.48 ohm and K of 2.24, and three times (7 pH) gave
K of 1.35 at 149 GHz. A run that shows the repair is
``signoff sim signoff/beglna.toml sparam_wide --corner fast_cold --samples 0``
(k_min 2.21, mu_min 1.000002), and the margin is
``signoff sim signoff/beglna.toml c2_port --corner fast_cold --samples 0``
(3.97 ohm). The passive crossings run the same benches through the
crossings configuration under crossings/, because --at sets deck parameters only.

The mu minimum at 0.1 GHz
-------------------------

mu reads 1.000002 at 0.1 GHz at fast_cold, and its minimum is at 0.1 GHz at
every corner. The two-port is nearly lossless there, because both ports
look through their DC blocks, and S12 S21 is below 1e-10, so mu equals
1/|S22| to the printed digits. |S22| falls short of 1 by the output's loss
behind the 105 fF of Cout, 1.95e-6 at fast_cold and 2.9e-6 to 4.5e-6 at the
other corners. The Touchstone file carries seven significant digits, which
resolve |S22| to about 5e-8, so the figure is resolved. It is not a
marginal case: at the same point K is 1390, and the port-2 form of mu is
1.0058. mu rises to 1.0003 at 1 GHz and 1.03 at 10 GHz.

The margin on the extracted core
--------------------------------

Once the drawn core replaced the schematic, r_c2_min_ohm of the c2_port
bench at fast_cold fell from 4.70 ohm (schematic) to 1.22 ohm (extracted
core). The resistance into c2 falls steadily from 9.3 ohm at 40 GHz to 3.0
ohm at 100 GHz and 1.22 ohm at 200 GHz, so the minimum sits at the top of
the band. K and mu are not threatened by it: the wide K minimum stays near
40 GHz at every corner.

The extracted capacitance sets the loss, not the loop's drawn inductance
alone. Each change below was made in a copy of the c2_port run at fast_cold
(extracted core, 0.1 to 200 GHz) and reads r_c2_min_ohm, all at 200 GHz.

.. list-table::
   :header-rows: 1

   * - Change to the extracted core
     - r_c2_min_ohm
   * - none
     - 1.22 ohm
   * - every wiring capacitance removed
     - 5.32 ohm
   * - capacitance on c2 removed
     - 2.94 ohm
   * - capacitance on c1 removed
     - 2.32 ohm
   * - capacitance on b1 removed
     - 1.74 ohm
   * - c1 to c2 (3.8 fF) removed
     - 1.69 ohm
   * - c2 to gb2 (4.3 fF) removed
     - 1.39 ohm
   * - c1 to ground (14.8 fF) doubled
     - 0.89 ohm
   * - Cb2 loop (3.7 pH) shorted
     - 1.93 ohm
   * - TopMetal1 part of the loop (2.8 pH) halved
     - 1.52 ohm
   * - c1 to c2 and c2 to gb2 removed, TopMetal1 part halved
     - 2.29 ohm
   * - c2 strap shorted (its 0.8 ohm removed with it)
     - 0.60 ohm

A larger Q2 base rsil was tried next, with the old match, in the same
copies. It raises the margin only as K at 40 GHz and the match fall.

.. list-table::
   :header-rows: 1

   * - rsil (each)
     - r_c2_min_ohm, fast_cold
     - K minimum, fast_cold
     - S22 worst, slow_cold
   * - 2 um by 1.5 um (as drawn)
     - 1.22 ohm
     - 2.32
     - -6.54 dB
   * - 2 um by 3 um
     - 1.77 ohm
     - 2.07
     - -6.10 dB
   * - 2 um by 4.5 um
     - 2.31 ohm
     - 1.83
     - -5.71 dB
   * - 1 um by 3 um
     - 3.21 ohm
     - 1.46
     - -5.12 dB
   * - 0.5 um by 3 um
     - 4.91 ohm
     - 0.85
     - -3.96 dB

The rsil stays at 2 um by 1.5 um, because every size that restores a few
ohms costs K and more S22 than the output match can recover. The margin at
fast_cold therefore stays at 1.24 ohm with the new match
(``signoff sim signoff/beglna.toml c2_port --corner fast_cold --samples 0``,
extracted core) and misses the design goal of a few ohms. Restoring it
needs less capacitance on c1 and c2 in the drawing, together with a shorter
loop, since no single change above reaches 3 ohm.

A series resistor at c2
-----------------------

The margin was restored at the output instead, by a resistor in series with
Q2's collector between the c2 straps and c2's access, outside the drawn
core. Its resistance adds directly to the real part seen back into c2, and
the output node's damping, which Ro had carried alone, is shared with it.
Each line below was run in a scratch copy on the extracted core: c2_port at
fast_cold, and sparam at the four corners with the 20 seeds, once as
extracted and once with Q2 split back as drawn (asdrawn/split_q2.tcl).

.. list-table::
   :header-rows: 1

   * - Series element, Ro length, Lo
     - r_c2_min_ohm, fast_cold
     - S21 lowest seed, as drawn
     - S22 worst seed, drawn and extracted
   * - none, 2.2 um, 192 pH
     - 1.24 ohm
     - 11.40 dB
     - -8.52 and -8.52 dB
   * - ideal 1.5 ohm, 2.2 um, 192 pH
     - 2.74 ohm
     - 11.21 dB
     - -9.05 and -8.63 dB
   * - ideal 3 ohm, 2.2 um, 192 pH
     - 4.25 ohm
     - 11.02 dB
     - -9.58 and -8.72 dB
   * - ideal 3 ohm, 3.0 um, 194 pH
     - 4.25 ohm
     - 11.36 dB
     - -8.58 and -8.36 dB
   * - rppd 60 um by 0.4 um, 3.0 um, 194 pH
     - 4.12 ohm
     - 11.17 dB
     - -6.94 and -7.56 dB
   * - rppd 60 um by 0.4 um, 3.0 um, 182 pH
     - not run
     - 11.19 dB
     - -8.53 and -8.37 dB
   * - rppd 60 um by 0.5 um, 3.0 um, 182 pH
     - 4.51 ohm
     - 11.12 dB
     - -8.60 and -8.52 dB

The rppd's 10 fF to substrate lowers the output resonance, so Lo drops to
182 pH. The kit's shortest rppd is 0.5 um (a design review of the change
found the 0.4 um size under the layout rules' minimum), so the last line is
built: 60 um by 0.5 um, about 3.3 ohm, with Ro at 3.0 um (about 430 ohm) and
Lo at 182 pH. On the extracted core it reads r_c2_min_ohm of 4.51 ohm at
fast_cold and 5.99 to 7.13 ohm at the other corners, K of 2.73 from 0.1 to
200 GHz (from 2.28), and S21 of 11.98 dB at slow_hot (from 12.15 dB). The
tone gain at slow_hot is 11.82 dB and the noise figure moves by less than
0.01 dB. The collector's DC drop of about 16 mV lowers the largest Vce at
2.4 V from 1.260 to 1.244 V. The runs are
``signoff sim signoff/beglna.toml c2_port sparam_wide noise amplify terminate bias wake``
at the four corners, and the margin is now the project's row c2_margin, at
least 3 ohm at every corner.

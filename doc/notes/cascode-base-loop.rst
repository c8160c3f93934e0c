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

.. ------------------------------------------------------------------------------
.. match-stubs.rst   output match narrowed by the S-CPW stubs
.. ------------------------------------------------------------------------------

The S-CPW stubs narrowed the output match and cost 0.5 dB of gain
=================================================================

The ladders were moved to the field solver's cross-section (Z0 45.0 ohm,
eeff 8.745 at 30 GHz) in twelve sections, and the coils Lp and Lo to
shorted stubs of that cross-section, 306 um and 357 um long, the lengths at
which the stubs read the 150 pH and 182 pH of the lumped coils at 30 GHz.
With the line's Q of 10 in every stub, sparam on the extracted core read
S21 of 11.49 dB at slow_hot (11.98 dB with the lumped coils) and S22 of
-7.92 dB at fast_cold, and S22 over the seeds reached -6.78 dB at fast_cold.

Cause
-----

Two effects, each found by putting one lumped coil back in place of its
stub at slow_hot.

- A shorted stub of electrical length bl reads a Q under its line's Q, by
  the factor 2 sin(2 bl)/(2 bl + sin(2 bl)) to first order, 0.89 for Lp and
  0.84 for Lo. The Lo stub alone cost 0.35 dB of S21 and the Lp stub
  0.1 dB. The lines between them and the supply line were not the cause
  (11.99 dB with the lumped coils and the new line ladders).
- A stub has about 1.4 times the susceptance slope of a lumped coil of the
  same reactance at 30 GHz, and it puts its distributed capacitance, which
  follows the cap corner, on the output node. The output band narrowed,
  and its centre moved from about 29.5 GHz at slow_cold to 31.5 GHz at
  fast_cold.

Fix and attempts
----------------

The specification holds every coil at a Q of 10 at 30 GHz. ip/coil.spice
now sets the stub's line loss so that the coil reads that Q at its input
(the first-order expression in its header), which the ladder runs of
runs/em.txt confirm (Lo reads 37.9 ohm of reactance on 3.79 ohm). The output
match was then centred again on the extracted core, each step a sparam run
at fast_cold, slow_cold and slow_hot with the seeds.

.. list-table::
   :header-rows: 1

   * - Lo, Cout, Ro, pad line
     - S21 at slow_hot
     - Worst S22 over the seeds
   * - 357 um, 9.6 um, 3.0 um, 100 um (line Q of 10 in the stubs)
     - 11.49 dB
     - -6.78 dB (fast_cold)
   * - 370 um, 9.6 um, 3.0 um, 100 um (line Q of 10 in the stubs)
     - 11.53 dB
     - -8.06 dB (fast_cold)
   * - 377 um, 10.4 um, 2.2 um, 35 um (coil Q of 10, first-order factor
       sin(2 bl)/(2 bl), which read Q 11.6)
     - 12.00 dB
     - -8.57 dB (fast_cold)
   * - 377 um, 10.4 um, 2.4 um, 35 um (coil Q of 10)
     - 11.82 dB
     - -8.59 dB (slow_cold)
   * - the same with the dampers at their legal sizes (Rdb 10 ohm, Rdd
       14 ohm, which load the cold ends of Lp and Lo at 30 GHz)
     - 11.64 dB
     - -8.60 dB (slow_cold)
   * - 375 um, 10.4 um, 2.8 um, 35 um (coil Q of 10, dampers as above)
     - 11.80 dB
     - -8.46 dB (slow_cold); with Q2 as drawn (make asdrawn) -7.81 dB
       (slow_cold), a miss
   * - 372 um, 10.4 um, 2.6 um, 35 um
     - 11.72 dB; 11.59 dB with Q2 as drawn
     - -8.61 dB (fast_cold); -8.21 dB with Q2 as drawn (slow_cold)

A search over Lo, Cout, Ro and both short lines (about 60 runs of the three
corners) found no nominal point better than -9.5 dB worst S22 at 12 dB of
S21, because the band is set by the stub's slope and the spread of the node's
capacitance over the corners. A longer pad line narrowed the band further
(200 um gave -7.55 dB nominal), a shorter one widened it, so the pad line is
35 um. Q2 as drawn, eight devices in place of the extraction's two, puts
more substrate capacitance on the output node and moves its centre down, so
the match must hold in both forms; the last row is the design. Its S22
margin over the seeds is about that of the lumped design before it
(-8.52 dB extracted, -8.60 dB as drawn), and its S21 at slow_hot is 0.26 dB
lower (11.98 dB). The crossing of fast passives and slow transistors at 85 C
and 2.0 V is the thinnest case of the S21 row (runs/crossings.txt).

.. ------------------------------------------------------------------------------
.. lp-power-gain.rst   low-power mode between its power and gain rows
.. ------------------------------------------------------------------------------

The low-power mode misses its power over the seeds and its gain at slow_hot
===========================================================================

With lp high the mirror runs 16:2 and Q1 carries 2.40 mA at tt. The
sign-off run on the drawn core reads 6.81 mW at tt against the mode's 7 mW,
but 7.47 mW at the worst of the 20 mismatch seeds (sample 20, six seeds
over), and S21 of 7.94 dB at slow_hot against 8 dB (7.83 dB with Q2 as
drawn, make asdrawn). Every other row of the mode is met. Both misses stay
in signoff/pending with these figures.

Analysis
--------

At tt the mode draws 3.10 mA, of which 2.40 mA is Q1's and 0.69 mA is
not scaled by the mode: 0.30 mA of reference, about 0.25 mA in the Vb2
divider and 0.14 mA in the helper. The mirror's ratio now rests on two
single-emitter references, whose areas the kit draws with 10% sigma each,
so the mode's collector current spreads by about 8% (1 sigma) and the worst
of the 20 seeds lies 12.5% high. For that seed to stay under 7 mW, Q1 may
carry at most 2.22 mA nominal.

The stage's gain at slow_hot falls by about 0.07 dB for each percent of
collector current near 2.4 mA (7.94 dB at a ratio of 8.06, 8.09 dB at 8.14).
S21 of 8 dB with Q2 as drawn needs about 2.5% more current than half, and
2.22 mA costs about 0.55 dB. No single current meets both rows. The part
that the mode does not scale could be cut only by switching the divider or
the helper too, and each of them sets a time or a voltage that the locked
rows depend on (R1 Cd sets the enable order, Rhc sets Qh's Vce).

Attempts
--------

1. The plan: Qref2 of one emitter, switched in its base feed by a 10 um
   sg13_hv NMOS. Sign-off run on the drawn core: lp_power 6.81 mW, over the
   seeds 7.47 mW, lp_s21 7.94 dB at slow_hot. A 2 um switch, whose drop
   nearly doubles Qref2's base feed resistance, read 8.09 dB (7.97 dB as
   drawn) on the extracted core with the mode's devices as schematic. It
   was not kept, because it sets the mode's current through a switch's
   drop that follows beta and the gate overdrive.
2. The Vb2 divider at half its current in both modes (R1 and R2 doubled,
   Cd halved so that R1 Cd and the enable order stay), on the extracted
   core edited in its netlist: lp_power 6.56 mW, over the seeds 7.22 mW
   (sample 20), still over 7 mW, and vce_peak with lp low rose to 1.3001 V
   at slow_hot and 2.4 V, over its row. Not kept.
3. A 16:3 mode (a second Qref2 instance) for the power row, and the
   output's damping for the gain row. 16:3 read 5.11 mW at tt and 5.67 mW
   over the seeds, but S21 of 5.09 dB at slow_hot and vce_peak of 1.385 V
   at tt. With Q2 as drawn, Ro 2.8 um (from 2.6 um) read lp_s21 7.90 dB,
   Rser at 80 and 120 um wide (2.5 and 1.7 ohm) 7.89 dB, and Lo at 365 and
   380 um 7.81 and 7.83 dB, while S22 over the seeds went over -8 dB in
   every case but Lo 365 um (-5.98 to -7.89 dB). None was kept.

The mode stays at 16:2, as planned. The next design step, which wins gain
margin over the seeds in both modes (the locked S21 row over the seeds
with Q2 as drawn also reads 10.87 dB at slow_hot), is where lp_s21 can be
met. lp_power over the seeds needs the mode to scale the divider or the
helper as well.

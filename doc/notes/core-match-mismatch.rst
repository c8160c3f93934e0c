.. ------------------------------------------------------------------------------
.. core-match-mismatch.rst   match lost over mismatch at the corners
.. ------------------------------------------------------------------------------

S11 and S22 missed -8 dB over the mismatch seeds
================================================

The 20 mismatch seeds of the sparam bench, run at each corner on the
schematic, read a worst S11 of -7.70 dB at slow_hot (sample 18) and a worst
S22 of -7.85 dB at fast_cold, with sigmas of 1.2 to 1.5 dB on S11 and 0.6 to
0.9 dB on S22. Every nominal row passed.

1 Cause
=======

The kit draws the area of each npn13G2 instance with a 10% sigma whatever
its Nx, and the area scales the junction and substrate capacitances as well
as the currents. Each device's area was stepped alone by 10% with alter in
the nominal sparam runs. The table lists the shift of the worst in-band
figure for one instance of the first circuit.

.. list-table::
   :header-rows: 1

   * - Device stepped
     - Corner
     - S11 (dB)
     - S22 (dB)
     - S21 (dB)
   * - Q1a (one of two), +10%
     - slow_hot
     - +0.72
     - 0.00
     - -0.02
   * - Q2a (one of two), +10%
     - slow_hot
     - -0.05
     - +0.59
     - -0.08
   * - Q2a (one of two), -10%
     - fast_cold
     - -0.08
     - +0.74
     - -0.02
   * - Qref, +10% (Ic about 9% lower)
     - slow_hot
     - -0.12
     - -0.11
     - -0.36
   * - Qh, Qd1 and Qd2, +10%
     - slow_hot
     - 0.00
     - 0.00
     - 0.00

The match follows the capacitance of Q1 (S11) and Q2 (S22), not the mirror
ratio, so no change to the mirror could narrow it.

2 Fix
=====

Q1 and Q2 are each eight instances of two emitters in place of two of eight,
at the same 300 uA an emitter. The sigma of each stage's mean area falls
from 7.1% to 3.5%. The two Q2 base resistors feed four instances each. Each
instance carries about 20 fF of substrate capacitance behind 500 ohm, so
eight of them add about 140 fF at c2 against two of eight emitters. That
detuned the output (nominal S22 -7.65 dB at slow_hot), so the output match
was re-centred: Lo from 246 pH to 226 pH, Cout from 94 fF to 111 fF (7.91 um
to 8.6 um square) and Ro from 460 ohm to 400 ohm (l from 3.3 um to 2.8 um).
With Ro left at 460 ohm the best centring found (Lo 228 pH, Cout 8.3 um)
read a worst S22 of -8.24 dB at fast_cold. The lower Ro costs 0.2 dB of S21.
Cout at 8.4 um gave a worst S22 of -8.49 dB at fast_cold and -8.88 dB at
slow_cold, and 8.6 um evens the two.

3 Result
========

The schematic sparam runs with 20 seeds read as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 worst (dB)
     - S11 sigma (dB)
     - S22 worst (dB)
     - S22 sigma (dB)
     - S21 nominal (dB)
   * - tt
     - -10.55
     - 0.59
     - -11.89
     - 0.48
     - 16.13
   * - slow_hot
     - -9.01
     - 0.45
     - -9.18
     - 0.45
     - 13.30
   * - slow_cold
     - -9.57
     - 0.49
     - -8.62
     - 0.38
     - 16.85
   * - fast_cold
     - -14.08
     - 0.79
     - -8.94
     - 0.64
     - 18.88

S22 keeps 0.62 dB at slow_cold and 0.94 dB at fast_cold, where the spread
is widest. Stepping every instance at fast_cold shows that Q2 still sets
most of it (0.18 dB for each instance against 0.09 dB for each Q1
instance). The shortest runs that show the repair are the sparam
bench at slow_hot (S11) and at fast_cold (S22), each with its 20 seeds.

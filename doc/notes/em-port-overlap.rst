.. ------------------------------------------------------------------------------
.. em-port-overlap.rst   field-solver ports that ate 1.4 dB
.. ------------------------------------------------------------------------------

A port overlap of 1 um put 1.4 dB of loss into a 100 um line
=============================================================

The first Palace solve of a 100 um S-CPW line (14 um signal in 12 um gaps,
floating TopMetal1 strips, in-plane 50 ohm ports across one gap at each end)
read S21 of -1.39 dB at 10 GHz and -1.46 dB at 60 GHz, with S11 near
-17.5 dB. The loss hardly moved with frequency, and a quarter of the power
went missing, far more than the line's conductor loss (about 0.08 ohm of
resistance over 100 um).

Cause
-----

Each port rectangle overlapped the signal and the ground by 1 um. Palace's
lumped port assumes a uniform field along its length, while the field on the
overlapped parts, under the metal, is nearly zero. The port's voltage and
power no longer described the wave on the line, and the S-matrix lost its
unitarity. The same solve with an overlap of 0.1 um read S21 of -0.218 dB
and S11 of -44 dB at 30 GHz. A port that only touches the metal leaves it
unconnected (S21 of -36 dB on a 200 um line), so some overlap is needed.

Fix
---

em/structures.py draws every port with an overlap of 0.1 um on the signal
and on the ground. The two-length extraction of runs/em.txt removes what is
left of the port transition from gamma, and prints |A - D| as its check.

A second trap of the same runs: Palace's error estimator took 134 s of a
274 s solve while the mesh was not being refined. em/model.py turns it off
(EstimatorMaxIts = 0), and the solve took 154 s with the same S-parameters.

S21 margin over the mirror's mismatch
=====================================

Symptom
-------

S21 over the 20 mismatch seeds at slow_hot read 11.10 dB on the extracted
core (sample 19) and 10.87 dB with Q2 as drawn, against the specification's
11 dB and the project's 11.5 dB (s21_margin). The drawn leaves, whose plate
and feed inductance had not yet been added, could only lower it. The stage's
abs(Y21) falls from 131 mS at tt to 110 mS at slow_hot at a nearly constant
4.7 mA, so the stage is short of fT at slow_hot rather than short of match.

Cause
-----

Q1 ran 16 emitters at 300 uA each, about a third of the current density of
peak fT, and the gain rises with current: 20% more collector current (IREF
360 uA, schematic, sparam at slow_hot) took S21 from 12.05 to 12.81 dB. The
low-power mode shares the mirror, however. With Qref2 switched in, the
mirror runs 16:2 at the same IREF, so any plain rise of IREF raises the
mode's power, whose 7 mW row had 0.19 mW to spare (6.81 mW at tt).

Attempts
--------

All runs below are of the schematic with ``signoff sim signoff/beglna.toml
BENCH --schematic --samples 0`` (sparam at slow_hot, wake at tt, lp set by
``--at lpmode``), on a copy of the circuit with the change alone. The
baseline reads S21 12.05 dB and lp S21 8.31 dB at slow_hot, and lp power
6.81 mW at tt.

1. IREF 360 uA, Qref2 of two emitters with an rppd in its emitter, so that
   the mode keeps its current while the normal mode gains 20%. S21 12.76 dB,
   but the mode's S21 fell to 8.06 dB at 6.89 mW (rppd 4 um wide) and to
   7.89 dB at 6.74 mW (5 um). Qref's Vce fell to 0.30 V at slow_hot until Rc
   was scaled to 9.0 um. The degeneration's share of Vbe shrinks as Vt
   grows, so Qref2 takes more of IREF when hot and the mode's current fell
   3% from tt to slow_hot. Rejected.
2. As 1, with an rsil in Qref2's emitter, whose 3100 ppm/K follows Vt. At
   w = 1 um, l = 5.5 um: lp power 6.83 mW, lp S21 8.23 dB, S21 12.76 dB.
   It held the mode within 0.1 dB, but needed IREF changed to 360 uA, Rc
   changed and Qref2 of two emitters, which does not fit the slot above Qref
   without moving half of the cascode.
3. An rsil under Qref's emitter alone. Q1 then runs at IREF exp(IREF Re/Vt)
   times 16, while with lp high the undegenerated Qref2 sets Q1 and takes
   only a little more than half of IREF, so the mode's current barely moves.
   With IREF lowered to hold the mode's power, Re 32.9 ohm at 275 uA gave
   S21 12.64 dB and lp power 6.62 mW, 32.9 ohm at 285 uA 12.80 dB and
   6.84 mW, and 39.5 ohm (w = 2 um, l = 10 um) at 285 uA 12.97 dB and 6.91
   mW, with lp S21 8.50 dB. The last was kept.

Fix
---

XRe1, rsil w = 2 um, l = 10 um, under Qref's emitter, and IREF 285 uA. The
extracted core with it reads (``signoff sim signoff/beglna.toml sparam
--corner slow_hot --samples 20``) S21 12.65 dB nominal and 12.20 dB over the
seeds (sample 19), S11 -10.7 dB, S22 -10.1 dB, and lp S21 8.15 dB, which
now meets the mode's 8 dB. At tt (``wake --corner tt --samples 20``) power
is 14.59 mW and 16.31 mW at the worst seed, and lp power 6.91 mW. The
mode's power over the seeds rose from 7.47 to 7.64 mW (sample 4), because
Q1 now follows Qref2's draw more than Qref's, and stays listed.

With the leaves drawn
---------------------

The drawn leaves' straps and the output leaf's capacitance took S21 at
slow_hot from 12.65 to 12.22 dB, and the output match was centred again
(the note on the leaf straps). The sign-off run of this version (``signoff
run signoff/beglna.toml``, extracted core and leaves) reads S21 over the
seeds of 11.61 dB at slow_hot, 0.11 dB over s21_margin, and 11.54 dB with
Q2 as drawn (``make asdrawn``). Power is 14.59 mW at tt and 18.03 mW at the
worst seed. The mode's S21 at slow_hot fell back to 7.71 dB, and its power
over the seeds reads 8.02 mW (sample 6), both listed.

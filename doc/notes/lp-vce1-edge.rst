.. ------------------------------------------------------------------------------
.. lp-vce1-edge.rst   Vce1 over 1.3 V on the enable edge with lp high
.. ------------------------------------------------------------------------------

Vce1 reached 1.304 V on the enable edge in the low-power mode
=============================================================

The first sign-off of the low-power mode, on the extracted core with the
mode's devices added as schematic, read vce_peak of 1.304 V at slow_hot and
2.4 V with lp high (lp_vce_peak), against 1.281 V with lp low. The peak was
Vce1, at 53 ns, as Q1 started to conduct after the bias release.

Cause
-----

vce_peak counts a device as conducting from 1% of its final current. With lp
high the final current is half, so Q1 and Q2 pass that gate at half the
current, where Q2's Vbe is Vt ln 2 (21 mV at 85 C) lower and c1 sits that
much higher under the same Vb2. The final Vce1 with lp high is also higher,
1.141 V against 1.102 V, for the same reason and because Q2's smaller base
current drops less across the divider.

Attempts
--------

- A stronger bleeder on c1 (Rbl 71 um and 47 um in place of 142 um, about
  30 and 45 uA) was meant to hold c1 lower while Q1 is off. It raised the
  figure to 1.680 V and 1.978 V: the bleeder's own current in Q2 is then over
  1% of the mode's final current, so Q2 counts as conducting while Q1 is
  still off and its Vce is near VDD. Rbl stays at 142 um (15 uA, 0.6% of the
  mode's final current).
- Vb2 20 mV under the divider's midpoint, with R1 2.3 um and R2 2.1 um in
  place of 2.2 um each. This is the repair.

Fix
---

With R1 2.3 um and R2 2.1 um the wake runs at 2.4 V on the extracted core
read the figures below (vce_peak in V).

.. list-table::
   :header-rows: 1

   * - Corner
     - lp low
     - lp high
   * - tt
     - 1.259
     - 1.264
   * - slow_hot
     - 1.270
     - 1.287
   * - slow_cold
     - 1.256
     - 1.243
   * - fast_cold
     - 1.251
     - 1.245

The cascode's largest Vce at the operating point rose from 1.249 V (the
sign-off before the mode) to 1.267 V at slow_hot and 2.4 V (Vce2, lp low),
inside the 1.3 V row, and the reference pin's headroom did not move. S21
with Q2 as drawn moved by under 0.01 dB.

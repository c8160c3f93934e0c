.. ------------------------------------------------------------------------------
.. core-helper-vce.rst   beta helper above its voltage rating
.. ------------------------------------------------------------------------------

The beta helper ran at 1.6 V and charged the bias node at 2.4 V
=================================================================

With its collector on VDD, the helper Qh sat at VDD minus its emitter. The
schematic bias runs at 2.4 V read its Vce at 1.50 V (fast_cold), 1.57 V (tt)
and 1.60 V (slow_hot), over the 1.4 V minimum BVceo of the kit's process
specification while its base is fed from a current. The enable edge was
worse. A wake run at tt and 2.4 V with Qh's collector current probed showed
Qh carrying 120 uA at a Vce of 2.36 V, and then charging the 4 pF bias node
with about 1.1 mA while its emitter was still below 0.8 V. On the falling
edge it still carried 4 uA at 2.03 V, because the bias clamp pulled its
emitter down before its base had fallen.

Qh's collector now hangs from VDD through MPh, a PMOS switched with MPr, and
Rhc, an rppd of half the helper's pull-down Rh. The standing current of Qh
is mostly hel/Rh, so the drop across Rhc is about half of hel at every
corner and Qh keeps about 1 V. Rh went from 41 kohm to 6 kohm (about 140 uA)
and Rhc is 3 kohm, so that the enable surge through Rhc is about 0.35 mA;
with Rhc at 15 kohm the bias node charged at 0.1 mA and the slow_cold wake
took 73 ns. Qh's collector is clamped with its base (MNc5 on the bias clamp,
MNc6 on MPr's gate), so it rises only after the helper's base is released,
through 0.6 pF. Qh then saturates and charges the bias node at a Vce near
zero, and on the falling edge its collector falls with the bias node. Qh's
base-collector junction is forward biased by 0.31 V at slow_cold and 2.0 V,
where the supply leaves no more room.

The new helper current raised Qref's collector, so Qref ran hotter than the
two-emitter Q1 instances and its slower thermal tail held the collector
current 1.7% above final at slow_cold (wake 66 ns). Rc went from 2.05 kohm
to 2.9 kohm, which puts Qref's Vce at 0.72 V at tt and 0.53 V at slow_hot.

The schematic runs now read as follows. The bias runs are at 2.4 V, and
vce_hbt is the largest Vce of any npn13G2 of the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - vce_hbt (V)
     - Vce(Qh) (V)
     - wake_ns
     - vce_peak at 2.4 V (V)
   * - tt
     - 1.248
     - 1.031
     - 41.2
     - 1.271
   * - slow_hot
     - 1.262
     - 1.027
     - 52.2
     - 1.280
   * - slow_cold
     - 1.248
     - 0.929
     - 49.7
     - 1.262
   * - fast_cold
     - 1.236
     - 0.989
     - 48.4
     - 1.255

vce_hbt is set by Q2 at every corner. The wake runs gate Qh's Vce on the drop
across Rhc, which carries Chc's charge as well as Qh's current, and read at
most 1.10 V for Qh over both edges (fast_cold, 2.4 V). The shortest run that
shows the repair is the bias bench at slow_hot and 2.4 V, which printed
vce_qh = 1.60 V before and 1.03 V after.

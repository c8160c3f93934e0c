.. ------------------------------------------------------------------------------
.. core-vce-balance.rst   Vce2 near the limit at slow_hot and 2.4 V
.. ------------------------------------------------------------------------------

Vce2 came within 15 mV of the limit at slow_hot
===============================================

With R1 and R2 of 2.6 kohm and diodes of four emitters, the bias run at
2.4 V gave Vce1 of 1.115 V at tt but 1.078 V at slow_hot, so Vce2 was
1.285 V there and the wake run printed vce_peak = 1.30 V at the EN falling
edge. At ss and 85 C the beta of Q2 is near 300, and its 15 uA of base current
across the divider's 1.7 kohm Thevenin resistance lowered Vb2 by 25 mV, against
9 mV at tt. The Vce window is narrow at 2.4 V because c2 sits near 2.37 V and
Vce1 rises by Vt ln(100) above its final value at the moment Q2 carries 1% on
either edge, so Vce1 must stay between about 1.10 and 1.15 V.

R1 and R2 were halved to 1.27 kohm, Cd doubled to keep the Vb2 rise time,
and each divider diode became an eight-emitter device with 15 kohm in its
base, so that the diode string rises with falling beta by about as much as
Q2's base current lowers Vb2. MPd went to 80 um for a 28 mV drop. The bias
runs now give Vce1 of 1.106 to 1.143 V and vce_max of 1.234 to 1.259 V at
2.4 V at the four corners. A slower Q1 turn-off (MNc1 of 1/1 um) was tried
against the 25 mV of supply bounce at the falling edge and rejected,
because Q1's current then tailed past the Vb2 clamp and vce_peak reached
1.39 V at slow_hot.

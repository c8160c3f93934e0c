.. ------------------------------------------------------------------------------
.. core-c1-float.rst   cascode midpoint floating high before Q1 conducts
.. ------------------------------------------------------------------------------

Vce1 read 1.33 V as Q1 turned on
================================

With the enable delays in place, the wake run at tt and 2.4 V printed
vce_peak = 1.33 V, on the rising edge. While Q1 was still off, Q2 had pulled
c1 up behind Vb2 to about 1.45 V, where only leakage flowed. Q1 then passed
1% of its final current before it had discharged c1 to its working level.

A 73 kohm rppd bleeder from c1 to VSS now draws about 15 uA (0.3% of Ic)
through Q2 whenever Vb2 is up, which holds c1 at Vb2 minus Q2's Vbe at that
current, about 0.15 V above its final level. In the schematic sparam run at
tt it moves S21 by 0.05 dB and K by 0.005.

.. ------------------------------------------------------------------------------
.. core-enable-order.rst   Q2 conducting at 2.2 V on the enable edges
.. ------------------------------------------------------------------------------

Q2 conducted at 2.2 V while Vb2 was still rising
================================================

The first wake run of the first-cut core, at tt, printed vce_peak = 2.19 V.
The Q1 bias node was up about 3 ns after EN, while Vb2 charged through R1 and
a 4 um MPd that alone dropped 0.17 V, and took about 7 ns. Q2 carried most of
its current with its emitter near VSS. Driving MNc1 from an earlier inverter
than MNc2 gave no margin at all, because the bias node, not the inverters,
set the order.

The order is now set by two rppd and cap_cmim delays. The bias release waits
13 to 21 ns after EN (22 kohm and 1 pF), by which time Vb2 is within 30 mV
of its final value, and the Vb2 clamp follows the bias clamp by 5 to 7 ns
(14 kohm and 0.5 pF). Three inverters square each RC ramp before it reaches
a clamp. Vb2 rises in about 5 ns behind Cd (3.75 pF) and Rs, and MNc2 is a
weak device, because a faster Vb2 edge would drive more than 1% of Ic
through Q2 as displacement current (c1's capacitance on the rising edge,
Q2's Cjc on the falling one). That limit was set by hand calculation, not by
a failing run. The schematic wake runs now print vce_peak of 1.26 to 1.28 V
at 2.4 V at the four corners.

.. ------------------------------------------------------------------------------
.. biasgen-starved.rst   bias generator stand-in out of saturation
.. ------------------------------------------------------------------------------

The bias generator stand-in was starved at slow_cold
====================================================

The step runs showed a Q2 collector current of 3.2 mA at slow_cold against
4.3 mA at tt, while bias printed a mirror ratio near 15 at both. The stand-in
bias generator, a 1:1 sg13_hv PMOS mirror of 20/1 um, needs about 0.4 V
across its output device at ss and -40 C, and the reference pin leaves it only
0.31 V at 2.0 V. It delivered 220 uA in place of 300 uA. A chip's bias
generator must work down to the 0.15 V that the reference port allows, so
the stand-in now uses 400/1 um devices, which hold 296 uA at a pin voltage of
1.7 V and 280 uA at 1.85 V at ss, 2.0 V and -40 C.

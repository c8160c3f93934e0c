.. ------------------------------------------------------------------------------
.. cascode-oscillation.rst   output oscillation above 60 GHz at fast_cold
.. ------------------------------------------------------------------------------

The cascode oscillated at 91 and 123 GHz with RFOUT open or shorted
===================================================================

The terminate run at fast_cold printed a ring_pct of 595%. With RFOUT
shorted, Q2's collector current oscillated at 91 GHz, and with RFOUT open at
123 GHz, at up to 42 mA of amplitude. The sparam rows all held, with K above
3.4 up to 60 GHz, and the same run at 1 ps steps showed nothing, because gear
damps such an oscillation faster than it grows. Only the 0.125 ps window of
terminate showed it.

Cb2 (0.5 pF) and its 15 pH return to the ground plane resonate at 58 GHz.
Above that Q2's base is inductive, and the resistance looking into c2 through
its access inductance was negative from 72 to 165 GHz (-5.8 ohm at 102 GHz at
fast_cold, -2.5 ohm at tt), from an sp run of the core with the output match
replaced by a 50 ohm port.

A series resistor in Q2's base removes the negative resistance but makes
Q2's emitter look inductive to Q1, which lowers K at 30 GHz (25 ohm gave K of
0.32 at fast_cold). A scan of base resistance against Cb2 gave a window:
10 ohm rsil in each of the two Q2 bases (5 ohm in all) with Cb2 of 0.35 pF
keeps the resistance into c2 positive from 40 to 200 GHz (at least 0.9 ohm at
fast_cold) with K of 1.9 at fast_cold. The match was then sized again over
the four corners. terminate at fast_cold now prints 9.1e-5 %.

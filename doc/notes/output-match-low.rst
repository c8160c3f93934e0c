.. ------------------------------------------------------------------------------
.. output-match-low.rst   first output match centred near 20 GHz
.. ------------------------------------------------------------------------------

The first output match was centred near 20 GHz
==============================================

The first-cut values (Lo 450 pH, Cout 0.3 pF) gave S21 of 16.1 dB at 20 GHz
and 13.2 dB at 30 GHz in a typical-corner sp run of the schematic, with S22 of -4.3 dB at 30 GHz.
Lo had been sized for the cascode's output capacitance alone. The impedance
looking into c2 through its access inductance is 16.3 - j123.5 ohm at 30 GHz
(about 960 ohm in parallel with 42 fF), and with the line, the coil's own
capacitance and the pad the node resonates at 30 GHz with Lo of about 250 pH.
The match was then sized from that impedance and refined by simulation over
all four corners, which gave Lo of 260 pH and Cout of 92 fF.

* ------------------------------------------------------------------------------
* match_out.spice   output match from the stage to the RF pad
* ------------------------------------------------------------------------------

.subckt match_out in rfout vdd vss

Xtlo1  in    no    vss swcpw len=30u

* S-CPW stub shorted by Cdd, resonates the output node at 30 GHz with the
* substrate capacitance of Q2, the extracted wiring on c2 and the 10 fF of
* the series rppd. A stub has about 1.4 times the susceptance slope of a
* lumped coil of the same reactance, so the output band is narrower than
* with a coil, and 372 um centres it between fast_cold and slow_cold over
* the mismatch seeds, with Q2 as extracted and as drawn.
XLo    no    vdd   vss coil len=372u

* about 370 ohm lowers the node's Q so S22 holds from 28 to 32 GHz at every
* corner and over the mismatch seeds. The series rppd at c2 carries part of
* the damping.
XRo    no    vdd   vss rppd w=2u l=2.6u

* 160 fF series arm of the shunt-L match to 50 ohm. The pad line is kept
* short (35 um), because a longer one narrows the band further.
XCout  no    to1   cap_cmim w=10.4u l=10.4u
Xtlo2  to1   po1   vss swcpw len=35u
Xpado  rfout po1   vss pad
.ends match_out

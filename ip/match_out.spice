* ------------------------------------------------------------------------------
* match_out.spice   output match from the stage to the RF pad
* ------------------------------------------------------------------------------

.subckt match_out in rfout vdd vss

Xtlo1  in    no    vss swcpw len=30u

* resonates the output node at 30 GHz with the substrate capacitance of Q2,
* the extracted wiring on c2 and the 10 fF of the series rppd
XLo    no    vdd   vss coil ind=182p cp=10f

* about 430 ohm lowers the node's Q so S22 holds from 28 to 32 GHz at every
* corner and over the mismatch seeds, with Q2 as extracted and as drawn. The
* series rppd at c2 carries part of the damping.
XRo    no    vdd   vss rppd w=2u l=3.0u

* 139 fF series arm of the shunt-L match to 50 ohm
XCout  no    to1   cap_cmim w=9.6u l=9.6u
Xtlo2  to1   po1   vss swcpw len=100u
Xpado  rfout po1   vss pad
.ends match_out

* ------------------------------------------------------------------------------
* match_out.spice   output match from the stage to the RF pad
* ------------------------------------------------------------------------------

* ==============================================================================
* Output leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the pin that carries its current, sized from the strap table
* that layout/leaves.tcl prints (make gds, layout as merged at 00b6361). rsh
* is TopMetal2 11, Metal5 and Metal2 88 mohm/sq, and 44 mohm/sq for Rser's
* heads, whose Metal3 and Metal4 plates run in parallel. Each head takes its
* current from the resistor along its whole 40 um, so each half of it counts
* as a third of its 20 um, as a bus with many equal taps does. Ro's 1.2 um
* feed at no is in series with 370 ohm alone and is left out.
.subckt output_network c2 c2r no vdd to vss

* Rser: the core's c2 exit along the lower head; the upper head, then the
* TopMetal2 feed to c2r
Xsc2   c2    c2l   strap len=6.67u  wid=6.99u rsh=0.044 paths=2
Xsc2r  c2rl  c2rh  strap len=6.67u  wid=5.7u  rsh=0.044 paths=2
Xsc2a  c2rh  c2r   strap len=15.85u wid=16u  rsh=0.011

* Cout: TopMetal2 from the junction to the plate, the 10.4 um plate, which
* the table does not print, and the bottom plate on Metal5 to the pad line
Xsno   no    nop   strap len=10u   wid=16u   rsh=0.011
Xpcout nop   nol   strap len=10.4u wid=10.4u rsh=0.011
Xsto   tol   to    strap len=8.2u  wid=11.6u rsh=0.088

* Ro's feed to the supply, then its return along the macro to the local
* supply node, as beglna.tcl prints it (Metal5, then Metal4 and Metal5 in
* parallel, then the Metal5 tap)
Xsvdd  vddl  vdd1  strap len=1.2u    wid=2u rsh=0.088
Xsvr1  vdd1  vdd2  strap len=56.11u  wid=2u rsh=0.088
Xsvr2  vdd2  vdd3  strap len=331.93u wid=4u rsh=0.044
Xsvr3  vdd3  vdd   strap len=37.82u  wid=3u rsh=0.088

Xleaf  c2l   c2rl  nol   vddl  tol   vss   lna_output
.ends output_network

* ==============================================================================
* Match
* ==============================================================================

.subckt match_out c2 rfout vdd vss

* Rser from c2 to c2r, Ro from no to the supply, Cout from no to to1
Xnet   c2    c2r   no    vdd   to1   vss   output_network

* the 15 pH access that the output match was sized with, kept beside the
* drawn feed to c2r
Xac2   c2r   tc2   access

Xtlo1  tc2   no    vss swcpw len=30u

* S-CPW stub shorted by Cdd, resonates the output node at 30 GHz with the
* substrate capacitance of Q2, the extracted wiring on c2 and Rser's drawn
* heads. A stub has about 1.4 times the susceptance slope of a lumped coil of
* the same reactance, so the output band is narrower than with a coil. With
* the leaves extracted, 291 um centres it between slow_cold and fast_cold
* (372 um before the leaves were drawn).
XLo    no    vdd   vss coil len=291u

* The pad line is kept short (35 um), because a longer one narrows the band
* further.
Xtlo2  to1   po1   vss swcpw len=35u
Xpado  rfout po1   vss pad
.ends match_out

* ------------------------------------------------------------------------------
* match_out.spice   output match from the stage to the RF pad
* ------------------------------------------------------------------------------

* ==============================================================================
* Output leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the leaf's pin that carries its current. The sizes are
* estimates of short, wide feeds until the drawn leaf's strap table exists;
* a plate counts as a strap as long and as wide as its side.
.subckt output_network c2 c2r no vdd to vss

* Rser, from the core's c2 exit and on to c2's access
Xsc2   c2    c2l   strap len=5u    wid=16u
Xsc2r  c2rl  c2r   strap len=5u    wid=16u

* Cout and Ro from no, the plate, Cout's bottom plate to the pad line
Xsno   no    nop   strap len=6u    wid=10u   rsh=0.018
Xpcout nop   nol   strap len=10.4u wid=10.4u rsh=0.018
Xsto   tol   to    strap len=6u    wid=10u

* Ro to the supply node
Xsvdd  vddl  vdd   strap len=5u    wid=2u    rsh=0.110

Xleaf  c2l   c2rl  nol   vddl  tol   vss   lna_output
.ends output_network

* ==============================================================================
* Match
* ==============================================================================

.subckt match_out c2 rfout vdd vss

* Rser from c2 to c2r, Ro from no to the supply, Cout from no to to1
Xnet   c2    c2r   no    vdd   to1   vss   output_network
Xac2   c2r   tc2   access

Xtlo1  tc2   no    vss swcpw len=30u

* S-CPW stub shorted by Cdd, resonates the output node at 30 GHz with the
* substrate capacitance of Q2, the extracted wiring on c2 and the 10 fF of
* Rser. A stub has about 1.4 times the susceptance slope of a lumped coil of
* the same reactance, so the output band is narrower than with a coil, and
* 372 um centres it between fast_cold and slow_cold over the mismatch seeds,
* with Q2 as extracted and as drawn.
XLo    no    vdd   vss coil len=372u

* The pad line is kept short (35 um), because a longer one narrows the band
* further.
Xtlo2  to1   po1   vss swcpw len=35u
Xpado  rfout po1   vss pad
.ends match_out

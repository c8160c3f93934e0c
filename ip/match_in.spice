* ------------------------------------------------------------------------------
* match_in.spice   input match from the RF pad to the stage
* ------------------------------------------------------------------------------

* ==============================================================================
* Input leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the pin that carries its current, sized from the strap table
* that layout/leaves.tcl prints (make gds, layout as merged at 00b6361). A
* plate counts its whole side at 0.47 pH/um, which reads 12.1 pH for a 25.8 um
* plate against 9.6 pH from the plate term of the kit's cap_rfcmim model.
* rsh is TopMetal2 11, TopMetal1 18 and Metal5 88 mohm/sq.
*
* The damper's straps (Rdb_nb, its heads, Rdb_ndb, Cdb_ndb and Cdb_vss) join
* two devices inside the leaf, where no pin reaches them, and are left out.
* Their printed lengths sum to 45 pH in the damper's arm, j2.5 ohm beside
* its 10 ohm near 9 GHz, where it works.
.subckt input_network ti na nb vss

* Cin: line end across the TopMetal2 top plate, bottom plate on Metal5 to na
Xsti   ti    til   strap len=29u   wid=29u   rsh=0.011
Xsna   nal   na    strap len=10u   wid=16u   rsh=0.088

* Cb1: Lp's end across both top plates (53 um, two plates in parallel), and
* the TopMetal1 collar from the bottom plates to the ground ring, counted as
* one path
Xsnb   nb    nbl   strap len=25.8u wid=26.5u rsh=0.011 paths=2
Xsvss  vssl  vss   strap len=3.95u wid=157.6u rsh=0.018

Xleaf  til   nal   nbl   vssl  lna_input
.ends input_network

* ==============================================================================
* Match
* ==============================================================================

.subckt match_in rfin out nb vss

* The match values were sized from the impedance into b1 (16.4 - j39 ohm at
* 30 GHz at tt) and then refined by simulation over the four corners, last
* on the extracted core, whose wiring capacitance on b1 pulled S11's minimum
* down to 24 to 27 GHz.

Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u

* Cin from ti1 to na, Lp's cold-end short and its damper at nb
Xnet   ti1   na    nb    vss   input_network

* shunt coil, an S-CPW stub shorted by Cb1, lifts the base resistance to
* 50 ohm with Ls. 306 um reads 153 pH at 30 GHz; 164 pH would gain about
* 0.2 dB of noise figure at slow_hot but lose S11 over the mismatch seeds.
XLp    na    nb    vss coil len=306u

* series coil, the line on to the stage. It leaves the base just capacitive
* for Lp to tune out, and the access and drawn b1 straps already carry about
* 21 pH, so it is 30 um of line and 13.5 um (6 pH) of coil.
XLs    na    out   vss swcpw len=43.5u
.ends match_in

* ------------------------------------------------------------------------------
* match_in.spice   input match from the RF pad to the stage
* ------------------------------------------------------------------------------

* ==============================================================================
* Input leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the leaf's pin that carries its current. The damper's plates
* sit behind Rdb and carry none. The sizes are estimates of short, wide
* TopMetal1 feeds and Metal5 exits until the drawn leaf's strap table exists;
* each plate counts as a strap as long and as wide as its side.
.subckt input_network ti na nb vss

* Cin, line end to the top plate, the plate, bottom plate to the coils
Xsti   ti    tip   strap len=6u    wid=16u   rsh=0.018
Xpcin  tip   til   strap len=29u   wid=29u   rsh=0.018
Xsna   nal   na    strap len=6u    wid=16u

* Cb1, Lp's cold end to both plates, the plates, bottom plates to the ground
Xsnb   nb    nbp   strap len=8u    wid=16u   rsh=0.018 paths=2
Xpcb1  nbp   nbl   strap len=25.8u wid=25.8u rsh=0.018 paths=2
Xsvss  vssl  vss   strap len=5u    wid=25.8u paths=2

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

* ------------------------------------------------------------------------------
* match_in.spice   input match from the RF pad to the stage
* ------------------------------------------------------------------------------

.subckt match_in rfin out nb vss

* The match values were sized from the impedance into b1 (16.4 - j39 ohm at
* 30 GHz at tt) and then refined by simulation over the four corners, last
* on the extracted core, whose wiring capacitance on b1 pulled S11's minimum
* down to 24 to 27 GHz.

Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u

* 1.26 pF, DC block and part of the high-pass L match; raised from 0.93 pF
* with Ls and Lp to bring S11's minimum back up towards 30 GHz
XCin   ti1   na    cap_cmim w=29u l=29u

* shunt coil, an S-CPW stub shorted by Cb1, lifts the base resistance to
* 50 ohm with Ls. 306 um reads 153 pH at 30 GHz; 164 pH would gain about
* 0.2 dB of noise figure at slow_hot but lose S11 over the mismatch seeds.
XLp    na    nb    vss coil len=306u

* series coil, the line on to the stage. It leaves the base just capacitive
* for Lp to tune out, and the access and drawn b1 straps already carry about
* 21 pH, so it is 30 um of line and 13.5 um (6 pH) of coil.
XLs    na    out   vss swcpw len=43.5u

* cold end of Lp: 2 pF RF short, and a 10 ohm, 2 pF damper against the
* resonance of Lp with Cb1 near 9 GHz, close to sqrt(Lp/Cb1) of 8.7 ohm. Less
* would damp the 13 GHz mode of a shorted input further but adds loss at 30 GHz.
XCb1   nb    vss   cap_cmim w=36.5u l=36.5u
XRdb   nb    ndb   vss rppd w=20u l=0.5u
XCdb   ndb   vss   cap_cmim w=36.5u l=36.5u
.ends match_in

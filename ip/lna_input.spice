* ------------------------------------------------------------------------------
* lna_input.spice   input DC block and Lp's cold-end short
* ------------------------------------------------------------------------------

.subckt lna_input ti na nb vss

* 1.26 pF, DC block and part of the high-pass L match; raised from 0.93 pF
* with Ls and Lp to bring S11's minimum back up towards 30 GHz
XCin   ti    na    cap_cmim w=29u l=29u

* cold end of Lp: 2 pF RF short, two plates under Magic's 30 um limit
XCb1a  nb    vss   cap_cmim w=25.8u l=25.8u
XCb1b  nb    vss   cap_cmim w=25.8u l=25.8u

* 10 ohm, 2 pF damper against the resonance of Lp with Cb1 near 9 GHz, close
* to sqrt(Lp/Cb1) of 8.7 ohm. Less would damp the 13 GHz mode of a shorted
* input further but adds loss at 30 GHz.
XRdb   nb    ndb   vss rppd w=20u l=0.5u
XCdba  ndb   vss   cap_cmim w=25.8u l=25.8u
XCdbb  ndb   vss   cap_cmim w=25.8u l=25.8u
.ends lna_input

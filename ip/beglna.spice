* ------------------------------------------------------------------------------
* beglna.spice   30 GHz LNA macro, top level
* ------------------------------------------------------------------------------

.include swcpw.spice
.include coil.spice
.include pad.spice
.include lna_core.spice

.subckt beglna rfin rfout vdd vss iref en

* ==============================================================================
* Input match
* ==============================================================================

* The match values were sized from the impedance into b1 (16.4 - j39 ohm at
* 30 GHz at tt) and then refined by simulation over the four corners, last
* with the core's straps in.

Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u

* 0.93 pF, DC block and part of the high-pass L match
XCin   ti1   na    cap_cmim w=24.9u l=24.9u

* shunt coil, lifts the base resistance to 50 ohm with Ls
XLp    na    nb    vss coil ind=164p cp=8f

* series coil, leaves the base just capacitive for Lp to tune out
XLs    na    ls1   vss coil ind=24p cp=3f
Xtli2  ls1   ti2   vss swcpw len=30u
Xab1   ti2   b1a   access

* cold end of Lp: 2 pF RF short, and a 43 ohm, 2 pF damper against the
* resonance of Lp with Cb1 near 9 GHz
XCb1   nb    vss   cap_cmim w=36.5u l=36.5u
XRdb   nb    ndb   vss rppd w=4u l=0.4u
XCdb   ndb   vss   cap_cmim w=36.5u l=36.5u

* ==============================================================================
* Core
* ==============================================================================

* Straps inside the core carry no extracted inductance, so they stand here in
* series with each pin's access. Lengths are estimates until the core is drawn.

* b1, 10 um from the pin between the Q1 halves to each half's base
Xsb1   b1a   b1    strap len=10u wid=4u paths=2

* e1, each Q1 half's emitter 5 um to the pin, which keeps the 15 pH access
* that the input match was sized with
Xse1   e1    e1a   strap len=5u  wid=8u paths=2
Xae1   e1a   vss   access

* Cb2's loop, from each Q2 base through its rsil to its half of Cb2 (5 um) and
* down the plate's via stack (5 um). It replaces the 15 pH return, which made
* the cascode's output resistance negative near 100 GHz.
Xagb2  gb2   vss   strap len=10u wid=4u paths=2

* c2, 8 um from both Q2 collectors to the pin
Xsc2   c2    c2a   strap len=8u  wid=4u paths=2

Xcore  b1    e1    c2   gb2  nb  nvdd vss iref en lna_core

* ==============================================================================
* Output match
* ==============================================================================

Xac2   c2a   tc2   access
Xtlo1  tc2   no    vss swcpw len=30u

* resonates the output node at 30 GHz, including the substrate capacitance
* of Q2's eight instances
XLo    no    nvdd  vss coil ind=226p cp=10f

* 400 ohm lowers the node's Q so S22 holds from 28 to 32 GHz at every corner
* and over the mismatch seeds
XRo    no    nvdd  vss rppd w=2u l=2.8u

* 111 fF series arm of the shunt-L match to 50 ohm
XCout  no    to1   cap_cmim w=8.6u l=8.6u
Xtlo2  to1   po1   vss swcpw len=100u
Xpado  rfout po1   vss pad

* ==============================================================================
* Supply
* ==============================================================================

* wide 30 ohm line from the supply pad
Xtvdd  vdd   nvdd  vss swcpw len=100u z0=30

* 2 pF local decoupling, damped by 40 ohm and 8 pF against the package's 1 nH
XCdd   nvdd  vss   cap_cmim w=36.5u l=36.5u
XRdd   nvdd  nddp  vss rppd w=4u l=0.35u
XCddp  nddp  vss   cap_cmim w=73u l=73u
.ends beglna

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
* on the extracted core, whose wiring capacitance on b1 pulled S11's minimum
* down to 24 to 27 GHz.

Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u

* 1.26 pF, DC block and part of the high-pass L match; raised from 0.93 pF
* with Ls and Lp to bring S11's minimum back up towards 30 GHz
XCin   ti1   na    cap_cmim w=29u l=29u

* shunt coil, lifts the base resistance to 50 ohm with Ls. 150 pH rather
* than 164 pH costs about 0.2 dB of noise figure at slow_hot, but holds S11
* over the mismatch seeds at slow_hot.
XLp    na    nb    vss coil ind=150p cp=8f

* series coil, leaves the base just capacitive for Lp to tune out. The
* access and the drawn b1 straps already carry about 21 pH, so 6 pH is left.
XLs    na    ls1   vss coil ind=6p cp=3f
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
* series with each pin's access, sized from the drawn core's strap table in
* the layout script. A bus that feeds equal taps along its length counts as
* the sum of each segment times the square of its share of the current (a
* third of its length for many taps). rsh is Metal1 110, Metal2 to Metal5 88
* and TopMetal1 18 mohm/sq, from the kit's extraction rules.

* b1, exit under Qref, Metal1 bus to four Q1 bases each side, base fingers
Xsb1x  b1a   nb1x  strap len=4.8u   wid=4u   rsh=0.110
Xsb1b  nb1x  nb1f  strap len=17.05u wid=1.9u rsh=0.110 paths=2
Xsb1f  nb1f  b1    strap len=2.44u  wid=2.4u rsh=0.110 paths=8

* e1, each Q1 emitter straight down on Metal3, then the 15 pH access that
* the input match was sized with
Xse1   e1    e1a   strap len=8.49u  wid=3.7u paths=8
Xae1   e1a   vss   access

* Cb2's loop, each half in parallel: Metal1 base bus to its rsil (4.13 um
* for two taps each side), TopMetal1 up to the plate, Metal5 and the via
* stack down to gb2, counted as one 5 um path. It replaces the 15 pH return,
* which made the cascode's output resistance negative near 100 GHz.
Xagb2b gb2   ngb2  strap len=4.13u  wid=1.44u rsh=0.110 paths=2
Xagb2t ngb2  vss   strap len=11.8u  wid=1.72u rsh=0.018 paths=2

* c2, collector strips, Metal2 plate to four Q2 each side, Metal3 exit over
* Qref to the top edge
Xsc2s  c2    nc2p  strap len=3.22u  wid=3.7u paths=8
Xsc2p  nc2p  nc2x  strap len=17.05u wid=2.2u paths=2
Xsc2x  nc2x  c2a   strap len=15.2u  wid=2.8u

Xcore  b1    e1    c2   gb2  nb  nvdd vss iref en lna_core

* ==============================================================================
* Output match
* ==============================================================================

Xac2   c2a   tc2   access
Xtlo1  tc2   no    vss swcpw len=30u

* resonates the output node at 30 GHz with the substrate capacitance of Q2
* and the extracted wiring on c2
XLo    no    nvdd  vss coil ind=192p cp=10f

* about 325 ohm lowers the node's Q so S22 holds from 28 to 32 GHz at every
* corner and over the mismatch seeds, with Q2 as extracted and as drawn;
* 400 ohm left 0.07 dB at fast_cold
XRo    no    nvdd  vss rppd w=2u l=2.2u

* 139 fF series arm of the shunt-L match to 50 ohm
XCout  no    to1   cap_cmim w=9.6u l=9.6u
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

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

Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u
XCin   ti1   na    cap_cmim w=24.9u l=24.9u
XLp    na    nb    vss coil ind=164p cp=8f
XLs    na    ls1   vss coil ind=33.5p cp=3f
Xtli2  ls1   ti2   vss swcpw len=30u
Xab1   ti2   b1    access

* cold end of Lp, RF short and bias feed
XCb1   nb    vss   cap_cmim w=36.5u l=36.5u
XRdb   nb    ndb   vss rppd w=4u l=0.4u
XCdb   ndb   vss   cap_cmim w=36.5u l=36.5u

* ==============================================================================
* Core
* ==============================================================================

Xae1   e1    vss   access
Xagb2  gb2   vss   access
Xcore  b1    e1    c2   gb2  nb  nvdd vss iref en lna_core

* ==============================================================================
* Output match
* ==============================================================================

Xac2   c2    tc2   access
Xtlo1  tc2   no    vss swcpw len=30u
XLo    no    nvdd  vss coil ind=246p cp=10f
XRo    no    nvdd  vss rppd w=2u l=3.3u
XCout  no    to1   cap_cmim w=7.91u l=7.91u
Xtlo2  to1   po1   vss swcpw len=100u
Xpado  rfout po1   vss pad

* ==============================================================================
* Supply
* ==============================================================================

Xtvdd  vdd   nvdd  vss swcpw len=100u z0=30
XCdd   nvdd  vss   cap_cmim w=36.5u l=36.5u
XRdd   nvdd  nddp  vss rppd w=4u l=0.35u
XCddp  nddp  vss   cap_cmim w=73u l=73u
.ends beglna

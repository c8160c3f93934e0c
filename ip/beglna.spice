* ------------------------------------------------------------------------------
* beglna.spice   30 GHz LNA macro, top level
* ------------------------------------------------------------------------------

.include swcpw.spice
.include coil.spice
.include pad.spice
.include match_in.spice
.include stage.spice
.include match_out.spice
.include lna_core.spice

.subckt beglna rfin rfout vdd vss iref en

Xin    rfin  ti2   nb    vss  match_in
Xamp   ti2   tc2   nb    nvdd vss  iref en stage
Xout   tc2   rfout nvdd  vss  match_out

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

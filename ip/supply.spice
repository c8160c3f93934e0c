* ------------------------------------------------------------------------------
* supply.spice   supply line and local decoupling
* ------------------------------------------------------------------------------

.subckt supply vdd nvdd vss

* line from the supply pad, in the same cross-section as the RF lines
Xtvdd  vdd   nvdd  vss swcpw len=100u

* 2 pF local decoupling, damped by 40 ohm and 8 pF against the package's 1 nH
XCdd   nvdd  vss   cap_cmim w=36.5u l=36.5u
XRdd   nvdd  nddp  vss rppd w=4u l=0.35u
XCddp  nddp  vss   cap_cmim w=73u l=73u
.ends supply

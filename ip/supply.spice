* ------------------------------------------------------------------------------
* supply.spice   supply line and local decoupling
* ------------------------------------------------------------------------------

.subckt supply vdd nvdd vss

* line from the supply pad, in the same cross-section as the RF lines
Xtvdd  vdd   nvdd  vss swcpw len=100u

* 2 pF local decoupling, damped by 14 ohm and 8 pF against the package's 1 nH.
* With the damper at four times Cdd, the lowest peak impedance comes at
* 0.61 sqrt(L/Cdd), about 14 ohm for 1.03 nH and 2 pF.
XCdd   nvdd  vss   cap_cmim w=36.5u l=36.5u
XRdd   nvdd  nddp  vss rppd w=14u l=0.5u
XCddp  nddp  vss   cap_cmim w=73u l=73u
.ends supply

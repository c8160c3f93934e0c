* ------------------------------------------------------------------------------
* lna_decap.spice   local supply decoupling and its damper
* ------------------------------------------------------------------------------

.subckt lna_decap vdd vss

* 2 pF local decoupling, two plates under Magic's 30 um limit
XCdda  vdd   vss   cap_cmim w=25.8u l=25.8u
XCddb  vdd   vss   cap_cmim w=25.8u l=25.8u

* 14 ohm and 8 pF damper against the package's 1 nH. With the damper at four
* times Cdd, the lowest peak impedance comes at 0.61 sqrt(L/Cdd), about
* 14 ohm for 1.03 nH and 2 pF.
XRdd   vdd   nddp  vss rppd w=14u l=0.5u
XCddp1 nddp  vss   cap_cmim w=29.77u l=29.77u
XCddp2 nddp  vss   cap_cmim w=29.77u l=29.77u
XCddp3 nddp  vss   cap_cmim w=29.77u l=29.77u
XCddp4 nddp  vss   cap_cmim w=29.77u l=29.77u
XCddp5 nddp  vss   cap_cmim w=29.77u l=29.77u
XCddp6 nddp  vss   cap_cmim w=29.77u l=29.77u
.ends lna_decap

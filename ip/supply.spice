* ------------------------------------------------------------------------------
* supply.spice   supply line and local decoupling
* ------------------------------------------------------------------------------

* ==============================================================================
* Decoupling leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the leaf's pin that carries its current. The damper's plates
* sit behind Rdd and carry none. The sizes are estimates of short, wide
* TopMetal1 feeds and Metal5 exits until the drawn leaf's strap table exists;
* each plate counts as a strap as long and as wide as its side.
.subckt decoupling vdd vss

* Cdd, supply node to both plates, the plates, bottom plates to the ground
Xsvdd  vdd   vddp  strap len=8u    wid=16u   rsh=0.018 paths=2
Xpcdd  vddp  vddl  strap len=25.8u wid=25.8u rsh=0.018 paths=2
Xsvss  vssl  vss   strap len=5u    wid=25.8u paths=2

Xleaf  vddl  vssl  lna_decap
.ends decoupling

* ==============================================================================
* Supply
* ==============================================================================

.subckt supply vdd nvdd vss

* line from the supply pad, in the same cross-section as the RF lines
Xtvdd  vdd   nvdd  vss swcpw len=100u

Xdec   nvdd  vss   decoupling
.ends supply

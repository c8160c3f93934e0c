* ------------------------------------------------------------------------------
* supply.spice   supply line and local decoupling
* ------------------------------------------------------------------------------

* ==============================================================================
* Decoupling leaf with its straps
* ==============================================================================

* Magic extracts no inductance, so each strap and cap_cmim plate of the leaf
* stands here at the pin that carries its current, sized from the strap table
* that layout/leaves.tcl prints (make gds, layout as merged at 00b6361). A
* plate counts its whole side at 0.47 pH/um, which reads 12.1 pH for a 25.8 um
* plate against 9.6 pH from the plate term of the kit's cap_rfcmim model.
* rsh is TopMetal2 11 and TopMetal1 18 mohm/sq.
*
* The damper's straps (Rdd_vdd, its heads, Rdd_nddp, Cddp_nddp and Cddp_vss)
* join two devices inside the leaf, where no pin reaches them, and are left
* out. Their printed lengths sum to 61 pH, under 1 ohm beside the damper's
* 14 ohm at the package resonance near 2 GHz.
.subckt decoupling vdd vss

* Cdd: the supply node across both top plates (53 um, two plates in
* parallel), and the TopMetal1 collar from the bottom plates to the ground
* ring, counted as one path
Xsvdd  vdd   vddl  strap len=25.8u wid=26.5u rsh=0.011 paths=2
Xsvss  vssl  vss   strap len=3.95u wid=157.6u rsh=0.018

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

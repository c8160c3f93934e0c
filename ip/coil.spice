* ------------------------------------------------------------------------------
* coil.spice   matching coil as a shorted S-CPW stub
* ------------------------------------------------------------------------------
*
* A coil is a stub of the line's cross-section, its far end on an RF short.
* A shorted stub of line Q q0 and electrical length bl reads a Q of
* q0 sin(2 bl)/(2 bl) at its input, so the line's Q is raised by the inverse
* to give the coil the Q of 10 at 30 GHz that every coil is held to.

.subckt coil a b vss len=300u q=10
.param bl = {6.2832*30e9*sqrt(scpw_eeff)/2.998e8*len}
XL1 a b vss swcpw len={len} q={q*2*bl/sin(2*bl)}
.ends coil

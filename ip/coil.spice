* ------------------------------------------------------------------------------
* coil.spice   matching coil as a two-section lumped ladder
* ------------------------------------------------------------------------------
*
* R = w0 ind/q at 30 GHz. The winding capacitance cp to the ground plane is split
* a quarter at each end and a half at the middle node.

.subckt coil a b vss ind=200p q=10 cp=10f

.param f0   = 30e9
.param rtot = {6.2832*f0*ind/q}

XC1 a   vss cparasitic c={cp/4}
L1  a   n1a {ind/2}
XR1 n1a m   Rparasitic R={rtot/2}
XC2 m   vss cparasitic c={cp/2}
L2  m   n2a {ind/2}
XR2 n2a b   Rparasitic R={rtot/2}
XC3 b   vss cparasitic c={cp/4}
.ends coil

* ------------------------------------------------------------------------------
* swcpw.spice   slow-wave CPW line as a lumped RLGC ladder
* ------------------------------------------------------------------------------
*
* Per metre L' = z0 sqrt(eeff)/c and C' = sqrt(eeff)/(z0 c). The conductor loss
* follows alpha = R'/(2 z0) with Q = beta/(2 alpha), so R' = w0 L'/q at 30 GHz.
* The oxide loss G' = w C' tand is carried by a resistor in series with each
* shunt capacitor, sized to give tand at 30 GHz. It keeps the line free of any
* DC path to the ground plane, which would load the bias nodes.

.subckt swcpw a b vss len=100u z0=45 eeff=10 q=10 tand=0.005

* line constants
.param clight = 2.998e8
.param f0     = 30e9
.param ltot   = {z0*sqrt(eeff)/clight*len}
.param ctot   = {sqrt(eeff)/(z0*clight)*len}
.param rtot   = {6.2832*f0*ltot/q}
.param rdiel  = {tand/(6.2832*f0*ctot/4)}

* four T sections
L1  a   n1a {ltot/8}
XR1 n1a n1  Rparasitic R={rtot/8}
XC1 n1  d1  cparasitic c={ctot/4}
XG1 d1  vss Rparasitic R={rdiel} TC1=0
L2  n1  n2a {ltot/4}
XR2 n2a n2  Rparasitic R={rtot/4}
XC2 n2  d2  cparasitic c={ctot/4}
XG2 d2  vss Rparasitic R={rdiel} TC1=0
L3  n2  n3a {ltot/4}
XR3 n3a n3  Rparasitic R={rtot/4}
XC3 n3  d3  cparasitic c={ctot/4}
XG3 d3  vss Rparasitic R={rdiel} TC1=0
L4  n3  n4a {ltot/4}
XR4 n4a n4  Rparasitic R={rtot/4}
XC4 n4  d4  cparasitic c={ctot/4}
XG4 d4  vss Rparasitic R={rdiel} TC1=0
L5  n4  n5a {ltot/8}
XR5 n5a b   Rparasitic R={rtot/8}
.ends swcpw

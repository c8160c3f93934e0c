* ------------------------------------------------------------------------------
* swcpw.spice   slow-wave CPW line or stub as a lumped RLGC ladder
* ------------------------------------------------------------------------------
*
* Per metre L' = z0 sqrt(eeff)/c and C' = sqrt(eeff)/(z0 c). The conductor loss
* follows alpha = R'/(2 z0) with Q = beta/(2 alpha), so R' = w0 L'/q at 30 GHz.
* The oxide loss G' = w C' tand is carried by a resistor in series with each
* shunt capacitor, sized to give tand at 30 GHz. It keeps the line free of any
* DC path to the ground plane, which would load the bias nodes.
*
* z0 and eeff are the field solver's figures at 30 GHz for the drawn
* cross-section, from the run of make em kept in runs/em.txt. q stays at the
* 10 of the specification; the solver's Q (13.8 at 30 GHz) is recorded
* beside it there.
*
* Twelve T sections keep each under 47 um, a tenth of a wavelength at 200 GHz,
* for any line up to 564 um, so that the ladder follows a stub through its
* open and short resonances up to 200 GHz.

.param scpw_z0   = 45.03
.param scpw_eeff = 8.762

.subckt swcpw a b vss len=100u z0={scpw_z0} eeff={scpw_eeff} q=10 tand=0.005

* line constants
.param clight = 2.998e8
.param f0     = 30e9
.param ltot   = {z0*sqrt(eeff)/clight*len}
.param ctot   = {sqrt(eeff)/(z0*clight)*len}
.param rtot   = {6.2832*f0*ltot/q}
.param rdiel  = {tand/(6.2832*f0*ctot/12)}

* twelve T sections
L1   a     n1a   {ltot/24}
XR1  n1a   n1    Rparasitic R={rtot/24}
XC1  n1    d1    cparasitic c={ctot/12}
XG1  d1    vss   Rparasitic R={rdiel} TC1=0
L2   n1    n2a   {ltot/12}
XR2  n2a   n2    Rparasitic R={rtot/12}
XC2  n2    d2    cparasitic c={ctot/12}
XG2  d2    vss   Rparasitic R={rdiel} TC1=0
L3   n2    n3a   {ltot/12}
XR3  n3a   n3    Rparasitic R={rtot/12}
XC3  n3    d3    cparasitic c={ctot/12}
XG3  d3    vss   Rparasitic R={rdiel} TC1=0
L4   n3    n4a   {ltot/12}
XR4  n4a   n4    Rparasitic R={rtot/12}
XC4  n4    d4    cparasitic c={ctot/12}
XG4  d4    vss   Rparasitic R={rdiel} TC1=0
L5   n4    n5a   {ltot/12}
XR5  n5a   n5    Rparasitic R={rtot/12}
XC5  n5    d5    cparasitic c={ctot/12}
XG5  d5    vss   Rparasitic R={rdiel} TC1=0
L6   n5    n6a   {ltot/12}
XR6  n6a   n6    Rparasitic R={rtot/12}
XC6  n6    d6    cparasitic c={ctot/12}
XG6  d6    vss   Rparasitic R={rdiel} TC1=0
L7   n6    n7a   {ltot/12}
XR7  n7a   n7    Rparasitic R={rtot/12}
XC7  n7    d7    cparasitic c={ctot/12}
XG7  d7    vss   Rparasitic R={rdiel} TC1=0
L8   n7    n8a   {ltot/12}
XR8  n8a   n8    Rparasitic R={rtot/12}
XC8  n8    d8    cparasitic c={ctot/12}
XG8  d8    vss   Rparasitic R={rdiel} TC1=0
L9   n8    n9a   {ltot/12}
XR9  n9a   n9    Rparasitic R={rtot/12}
XC9  n9    d9    cparasitic c={ctot/12}
XG9  d9    vss   Rparasitic R={rdiel} TC1=0
L10  n9    n10a  {ltot/12}
XR10 n10a  n10   Rparasitic R={rtot/12}
XC10 n10   d10   cparasitic c={ctot/12}
XG10 d10   vss   Rparasitic R={rdiel} TC1=0
L11  n10   n11a  {ltot/12}
XR11 n11a  n11   Rparasitic R={rtot/12}
XC11 n11   d11   cparasitic c={ctot/12}
XG11 d11   vss   Rparasitic R={rdiel} TC1=0
L12  n11   n12a  {ltot/12}
XR12 n12a  n12   Rparasitic R={rtot/12}
XC12 n12   d12   cparasitic c={ctot/12}
XG12 d12   vss   Rparasitic R={rdiel} TC1=0
L13  n12   n13a  {ltot/24}
XR13 n13a  b     Rparasitic R={rtot/24}
.ends swcpw

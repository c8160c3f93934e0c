* ------------------------------------------------------------------------------
* pad.spice   RF pad, terminal access and core strap inductance
* ------------------------------------------------------------------------------
*
* Both follow the de-embedded transistor test structure of the 65-nm CMOS
* millimeter-wave design paper (Section III-B, Fig. 14): a shunt pad
* capacitance at the bond side and a series access inductance into the circuit.
* The 40 fF includes the pad ring's share of ESD load.

.subckt pad bond chip vss cpad=40f ind=20p q=10
XC1 bond vss cparasitic c={cpad}
XL1 bond chip access ind={ind} q={q}
.ends pad

* series inductance of a device terminal, R = w0 ind/q at 30 GHz
.subckt access a b ind=15p q=10
L1  a  n1 {ind}
XR1 n1 b  Rparasitic R={6.2832*30e9*ind/q}
.ends access

* strap inside the core, paths equal ones in parallel. Magic extracts no
* inductance, so each stands outside the core. 0.47 pH/um is the S-CPW
* planning value Z0 sqrt(eeff)/c at 45 ohm and eeff 10; a 4 um Metal5 strap
* 5 um above a Metal1 ground plane gives 0.46 pH/um. rsh is Metal2 to Metal5
* from the kit's interconnect table, vias left out.
.subckt strap a b len=5u wid=4u rsh=0.088 paths=1
.param lpm    = 0.47e-6
.param lstrap = {lpm*len/paths}
.param rstrap = {rsh*len/wid/paths}
L1  a  n1 {lstrap}
XR1 n1 b  Rparasitic R={rstrap}
.ends strap

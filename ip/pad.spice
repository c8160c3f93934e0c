* ------------------------------------------------------------------------------
* pad.spice   RF pad and terminal access inductance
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

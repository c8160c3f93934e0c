* ------------------------------------------------------------------------------
* stage.spice   cascode core with its straps and terminal access
* ------------------------------------------------------------------------------

.subckt stage in out nb vdd vss iref en lp

Xab1   in    b1a   access

* Straps inside the core carry no extracted inductance, so they stand here in
* series with each pin's access, sized from the drawn core's strap table in
* the layout script. A bus that feeds equal taps along its length counts as
* the sum of each segment times the square of its share of the current (a
* third of its length for many taps). rsh is Metal1 110, Metal2 to Metal5 88
* and TopMetal1 18 mohm/sq, from the kit's extraction rules.

* b1, exit under Qref, Metal1 bus to four Q1 bases each side, base fingers
Xsb1x  b1a   nb1x  strap len=4.8u   wid=4u   rsh=0.110
Xsb1b  nb1x  nb1f  strap len=17.05u wid=1.9u rsh=0.110 paths=2
Xsb1f  nb1f  b1    strap len=2.44u  wid=2.4u rsh=0.110 paths=8

* e1, each Q1 emitter straight down on Metal3, then the 15 pH access that
* the input match was sized with
Xse1   e1    e1a   strap len=8.49u  wid=3.7u paths=8
Xae1   e1a   vss   access

* Cb2's loop, each half in parallel: Metal1 base bus to its rsil (4.13 um
* for two taps each side), TopMetal1 up to the plate, Metal5 and the via
* stack down to gb2, counted as one 5 um path. It replaces the 15 pH return,
* which made the cascode's output resistance negative near 100 GHz.
Xagb2b gb2   ngb2  strap len=4.13u  wid=1.44u rsh=0.110 paths=2
Xagb2t ngb2  vss   strap len=11.8u  wid=1.72u rsh=0.018 paths=2

* c2, collector strips, Metal2 plate to four Q2 each side, Metal3 exit over
* Qref to the top edge
Xsc2s  c2    nc2p  strap len=3.22u  wid=3.7u paths=8
Xsc2p  nc2p  nc2x  strap len=17.05u wid=2.2u paths=2
Xsc2x  nc2x  out   strap len=15.2u  wid=2.8u

Xcore  b1    e1    c2   gb2  nb  vdd  vss iref en lp lna_core
.ends stage

beglna lp_switch: collector current after lp rises and falls while enabled
* ------------------------------------------------------------------------------
* lp_switch.spice   mode switch transient, enabled
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* EN held high, so the run starts from the enabled operating point; lp rises
* at 20 ns and falls at 170 ns
Ven   enx   0    pulse({vdd} 0 1 100p 100p 1 2)
Vlp   lpx   0    pulse(0 {vdd} 20n 100p 100p 150n 1)
Ren   enx   en   1k
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
save v(lp) i(l.xdut.xout.xlo.xl1.l1)
tran 20p 320n 0 20p

set wr_singlescale
set wr_vecnames
wrdata lp_switch.txt v(lp) i(l.xdut.xout.xlo.xl1.l1)
.endc
.end

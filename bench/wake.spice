beglna wake: collector current and cascode VCE over an EN pulse
* ------------------------------------------------------------------------------
* wake.spice   enable, settle and disable transient
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN rises at 5 ns and falls at 205 ns; the run starts from the disabled state
Ven   enx   0    pulse(0 {vdd} 5n 100p 100p 200n 1)
Ren   enx   en   1k
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
save v(en) v(xdut.xamp.e1) v(xdut.xamp.xcore.c1) v(xdut.xamp.c2) v(xpkg.src)
save v(xdut.xamp.xcore.hc) v(xdut.xamp.xcore.hel) v(xdut.xamp.xcore.htop)
save i(l.xdut.xout.xlo.xl1.l1) i(l.xdut.xamp.xae1.l1) i(l.xdut.xamp.xab1.l1) i(v.xpkg.vpin) i(v.xbias.vref)
tran 20p 260n 0 20p

* ==============================================================================
* Cascode
* ==============================================================================

let ic1  = i(l.xdut.xamp.xae1.l1) - i(l.xdut.xamp.xab1.l1)
let vce1 = v(xdut.xamp.xcore.c1) - v(xdut.xamp.e1)
let vce2 = v(xdut.xamp.c2) - v(xdut.xamp.xcore.c1)

* ==============================================================================
* Beta helper
* ==============================================================================

* The drop across Rhc gates the helper. It carries Chc's charge as well as
* Qh's collector current, so it conducts whenever Qh does, and longer.
let vceh = v(xdut.xamp.xcore.hc) - v(xdut.xamp.xcore.hel)
let vrhc = v(xdut.xamp.xcore.htop) - v(xdut.xamp.xcore.hc)

set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) i(l.xdut.xout.xlo.xl1.l1) ic1 vce1 vce2 vceh vrhc

* ==============================================================================
* Power, enabled
* ==============================================================================

* supply pin and reference pin over the 10 ns before EN falls
let isupply = i(v.xpkg.vpin) + i(v.xbias.vref)
let power_w = -1
meas tran power_w avg isupply from=195n to=205n
if power_w = -1
  echo "Error: no enabled supply average"
  quit 1
end
let power_mw = power_w * v(xpkg.src)[0] * 1e3
echo "power_mw = $&power_mw"
.endc
.end

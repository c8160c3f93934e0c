beglna step: collector current after a 10% step of the reference
* ------------------------------------------------------------------------------
* step.spice   bias loop response to a reference step
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen istep=0.1 tstep=20n

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN held high, so the run starts from the enabled operating point
Ven   enx   0    pulse({vdd} 0 1 100p 100p 1 2)
Ren   enx   en   1k
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
save i(l.xdut.xout.xlo.xl1.l1)
tran 10p 100n 0 10p

* Q2 collector current in the output coil
let ic2 = -i(l.xdut.xout.xlo.xl1.l1)

let ic_before = -1
let ic_after  = -1
let ic_peak   = -1
meas tran ic_before avg ic2 from=10n to=20n
meas tran ic_after  avg ic2 from=90n to=100n
meas tran ic_peak   max ic2 from=20n to=100n
if ic_before = -1
  echo "Error: no current before the step"
  quit 1
end
if ic_after = -1
  echo "Error: no current after the step"
  quit 1
end
if ic_peak = -1
  echo "Error: no peak after the step"
  quit 1
end

* a reference step that moves the current the wrong way, or not at all, fails
let rise = ic_after - ic_before
if rise < 0.02 * ic_before
  echo "Error: the collector current rose by only $&rise A"
  quit 1
end

let overshoot_pct = 100 * (ic_peak - ic_after) / rise
echo "overshoot_pct = $&overshoot_pct"
.endc
.end

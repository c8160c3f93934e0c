beglna off: supply-pin current with EN held low
* ------------------------------------------------------------------------------
* off.spice   disabled supply current from a transient
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN held low
Ven   enx   0    pulse(0 {vdd} 1 100p 100p 1 2)
Ren   enx   en   1k
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
* a transient, because a failed operating point would pass for one silently
save i(v.xpkg.vpin)
tran 50p 60n 0 50p

let idd_off   = -1
meas tran idd_off  avg i(v.xpkg.vpin)  from=40n to=60n
if idd_off = -1
  echo "Error: no supply-pin average"
  quit 1
end

let idd_off_ua = idd_off * 1e6

echo "idd_off_ua = $&idd_off_ua"
.endc
.end

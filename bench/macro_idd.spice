beglna macro_idd: supply current of the drawn macro, enabled
* ------------------------------------------------------------------------------
* macro_idd.spice   supply current of the drawn macro, enabled
* ------------------------------------------------------------------------------

.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* EN rises at 5 ns from the disabled state; lp low
Ven   enx   0    pulse(0 {vdd} 5n 100p 100p 1 2)
Ren   enx   en   1k
Vlp   lpx   0    0
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna_macro

.control
save i(v.xpkg.vpin) i(v.xbias.vref)
tran 50p 150n

* supply pin and reference pin over the last 20 ns
let idd_a  = -1
let iref_a = -1
meas tran idd_a  avg i(v.xpkg.vpin) from=130n to=150n
meas tran iref_a avg i(v.xbias.vref) from=130n to=150n
if idd_a = -1
  echo "Error: no supply current average"
  quit 1
end
if iref_a = -1
  echo "Error: no reference current average"
  quit 1
end

* a macro that never enabled still draws a little, so its reference pin is
* checked as the core benches check it
if iref_a < 50u
  echo "Error: reference pin current is only $&iref_a A"
  quit 1
end

let idd_ma  = idd_a * 1e3
let iref_ua = iref_a * 1e6
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
.endc
.end

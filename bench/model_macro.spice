beglna model_macro: S21 of the macro at 30 GHz on transistors
* ------------------------------------------------------------------------------
* model_macro.spice   macro S21 at 30 GHz, against which the model is held
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd  feed 0 package
Xbias iref feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

Ven   enx  0    {vdd}
Ren   enx  en   1k
Rlp   lpx  lp   1k

V1    rfin  0   dc 0 ac 1 portnum 1 z0 50
V2    rfout 0   dc 0 ac 1 portnum 2 z0 50

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
op
let vdd_v = v(xpkg.src)
let ic1   = i(l.xdut.xamp.xae1.l1) - i(l.xdut.xamp.xab1.l1)
if ic1 < 1m
  echo "Error: Q1 collector current is only $&ic1 A"
  quit 1
end
let stage_ic_ma = ic1*1e3
* figures go to a file of their own, apart from ngspice's messages
print vdd_v >> model_macro_figures.txt
print stage_ic_ma >> model_macro_figures.txt

sp lin 1 30G 30G
let freq_hz = real(frequency)
let s21_db  = db(s_2_1)
print freq_hz >> model_macro_figures.txt
print s21_db >> model_macro_figures.txt
.endc
.end

beglna core_bias: cascode Vce of the core alone, enabled from the disabled state
* ------------------------------------------------------------------------------
* core_bias.spice   cascode Vce of the core with the macro's loads
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN rises at 5 ns; the run starts from the disabled state
Ven   enx   0    pulse(0 {vdd} 5n 100p 100p 1 2)
Ren   enx   en   1k
Rlp   lpx   lp   1k

* ==============================================================================
* Loads of the macro
* ==============================================================================

* supply line and decoupling
Xsup  vdd   nvdd 0    supply

* input: source and match, b1 fed from the bias node through Lp and Ls
Rin   rfin  0    50
Xin   rfin  ti2  nb   0 match_in
Xab1  ti2   b1   access

* emitter and Cb2's plate to ground
Xae1  e1    0    access
Xagb2 gb2   0    access

* output: match and 50 ohm load
Xac2  c2    tc2  access
Xout  tc2   rfout nvdd 0 match_out
Rout  rfout 0    50

Xdut  b1 e1 c2 gb2 nb nvdd 0 iref en lp lna_core

.control
save v(b1) v(e1) v(c2) v(xdut.c1) i(l.xae1.l1) i(l.xab1.l1) i(v.xbias.vref)
tran 20p 150n 0 20p

* ==============================================================================
* Settled operating point
* ==============================================================================

let ic1  = i(l.xae1.l1) - i(l.xab1.l1)
let vce1 = v(xdut.c1) - v(e1)
let vce2 = v(c2) - v(xdut.c1)

let ic1_end  = -1
let iref_end = -1
let vce1_end = -1
let vce2_end = -1
meas tran ic1_end  avg ic1               from=140n to=150n
meas tran iref_end avg i(v.xbias.vref)   from=140n to=150n
meas tran vce1_end avg vce1              from=140n to=150n
meas tran vce2_end avg vce2              from=140n to=150n
if vce1_end = -1
  echo "Error: no settled Vce1"
  quit 1
end
if vce2_end = -1
  echo "Error: no settled Vce2"
  quit 1
end

* a disabled or collapsed bias would still give voltages, so refuse them
if iref_end < 50u
  echo "Error: reference pin current is only $&iref_end A"
  quit 1
end
if ic1_end < 1m
  echo "Error: Q1 collector current is only $&ic1_end A"
  quit 1
end

let vce_max = vce1_end
if vce2_end > vce1_end
  let vce_max = vce2_end
end
echo "vce_max = $&vce_max"
.endc
.end

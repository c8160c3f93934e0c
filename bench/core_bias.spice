beglna core_bias: cascode Vce of the core alone, enabled from the disabled state
* ------------------------------------------------------------------------------
* core_bias.spice   cascode Vce of the core with the macro's loads
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* EN rises at 5 ns; the run starts from the disabled state
Ven   enx   0    pulse(0 {vdd} 5n 100p 100p 1 2)
Ren   enx   en   1k

* ==============================================================================
* Loads of the macro
* ==============================================================================

* supply line and decoupling
Xsup   vdd   nvdd  0    supply

* input: source behind the DC block, b1 fed from the bias node through Lp and Ls
Rin   rfin  0    50
XCin  rfin  na   cap_cmim w=24.9u l=24.9u
XLp   na    nb   0 coil ind=164p cp=8f
XLs   na    ls1  0 coil ind=33.5p cp=3f
Xtli2 ls1   ti2  0 swcpw len=30u
Xab1  ti2   b1   access
XCb1  nb    0    cap_cmim w=36.5u l=36.5u
XRdb  nb    ndb  0 rppd w=4u l=0.4u
XCdb  ndb   0    cap_cmim w=36.5u l=36.5u

* emitter and Cb2's plate to ground
Xae1  e1    0    access
Xagb2 gb2   0    access

* output: Lo and Ro to the supply, Cout into 50 ohm
Xac2  c2    tc2  access
Xtlo1 tc2   no   0 swcpw len=30u
XLo   no    nvdd 0 coil ind=246p cp=10f
XRo   no    nvdd 0 rppd w=2u l=3.3u
XCout no    rfout cap_cmim w=7.91u l=7.91u
Rout  rfout 0    50

Xdut  b1 e1 c2 gb2 nb nvdd 0 iref en lna_core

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

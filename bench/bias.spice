beglna bias: operating point of the cascode and the bias mirror, enabled
* ------------------------------------------------------------------------------
* bias.spice   cascode and mirror operating point, enabled
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN held high
Ven   enx   0    pulse({vdd} 0 1 100p 100p 1 2)
Ren   enx   en   1k
Rlp   lpx   lp   1k

Rin   rfin  0    50
Rout  rfout 0    50

Xdut  rfin rfout vdd 0 iref en lp beglna

* fT replica of one Q1 device, biased from the operating point below
Vftc  ftc   0    dc 1
Vftb  ftb   0    dc 0.8 ac 1
XQft  ftc   ftb  0 0 npn13G2 Nx=8

.control
op

* ==============================================================================
* Operating point
* ==============================================================================

let vbe1     = v(xdut.xamp.b1) - v(xdut.xamp.e1)
let vce1     = v(xdut.xamp.xcore.c1) - v(xdut.xamp.e1)
let vce2     = v(xdut.xamp.c2) - v(xdut.xamp.xcore.c1)
let vce_ref  = v(xdut.xamp.xcore.cref)
let iref_pin = i(v.xbias.vref)
let ic1      = i(l.xdut.xamp.xae1.l1) - i(l.xdut.xamp.xab1.l1)
let vce_max  = vce1
if vce2 > vce1
  let vce_max = vce2
end
let mirror_ratio    = ic1 / iref_pin

* every npn13G2 of the macro; the Q1 and Q2 instances share their nodes
let vce_qh  = v(xdut.xamp.xcore.hc) - v(xdut.xamp.xcore.hel)
let vce_qd1 = v(xdut.xamp.xcore.dd1) - v(xdut.xamp.xcore.dd2)
let vce_qd2 = v(xdut.xamp.xcore.dd2)
let vce_hbt = vce_max
if vce_ref > vce_hbt
  let vce_hbt = vce_ref
end
if vce_qh > vce_hbt
  let vce_hbt = vce_qh
end
if vce_qd1 > vce_hbt
  let vce_hbt = vce_qd1
end
if vce_qd2 > vce_hbt
  let vce_hbt = vce_qd2
end
let iref_headroom_v = v(vdd) - v(iref)

* a disabled or collapsed bias would still give numbers, so refuse them
if iref_pin < 50u
  echo "Error: reference pin current is only $&iref_pin A"
  quit 1
end
if ic1 < 1m
  echo "Error: Q1 collector current is only $&ic1 A"
  quit 1
end

* ==============================================================================
* fT of one Q1 device
* ==============================================================================

* the replica runs at Q1's own terminal voltages and heats as Q1 does
alter vftc dc = $&vce1
alter vftb dc = $&vbe1

* h21 at 20 GHz, well inside its -20 dB/decade slope, extrapolated to unity
ac lin 1 20G 20G
let h21 = mag(i(vftc) / i(vftb))
if h21 < 1
  echo "Error: h21 at 20 GHz is only $&h21"
  quit 1
end
let ft_ghz = 20 * h21

* ==============================================================================
* Figures
* ==============================================================================

echo "vce_max = $&op1.vce_max"
echo "vce_ref = $&op1.vce_ref"
echo "vce_qh = $&op1.vce_qh"
echo "vce_hbt = $&op1.vce_hbt"
echo "mirror_ratio = $&op1.mirror_ratio"
echo "iref_headroom_v = $&op1.iref_headroom_v"
echo "ft_ghz = $&ft_ghz"
.endc
.end

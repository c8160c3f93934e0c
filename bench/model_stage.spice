beglna model_stage: Y of the biased stage at 30 GHz and its DC cubic
* ------------------------------------------------------------------------------
* model_stage.spice   stage Y at 30 GHz and input cubic, biased as in the macro
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_decap.spice
.include ../ip/stage.spice
.include ../ip/supply.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

Ven   enx   0    {vdd}
Ren   enx   en   1k
Rlp   lpx   lp   1k

* ==============================================================================
* Supply line and decoupling, as in beglna
* ==============================================================================

Xsup   vdd   nvdd  0    supply

* ==============================================================================
* Bias tee, ports and feeds
* ==============================================================================

* nb at RF ground, its base bias carried to in as Lp and Ls carry it
Cnb    nb    0     1u
Lbias  nb    nbt   1u
Rbias  nbt   in    1m

* drive of the DC sweep, opened by 1e15 ohm until the sweep
Vdrive drive 0     dc 0
Rdrive drive ndr   1e15
Ldrive ndr   in    1u

Cblk1  in    p1    1u
V1     p1    0     dc 0 ac 1 portnum 1 z0 50

* collector fed from the supply as Lo feeds it; Vic reads its current
Lfeed  nvdd  nfd   1u
Vic    nfd   out   0
Cblk2  out   p2    1u
V2     p2    0     dc 0 ac 1 portnum 2 z0 50

Xamp   in    out   nb    nvdd  0  iref en lp stage

.control
op
let vdd_v     = v(xpkg.src)
let vin0      = v(in)
let ic0       = i(vic)
let stage_ic_ma = ic0*1e3

* a disabled or collapsed bias would still give a Y matrix, so refuse it
if ic0 < 1m
  echo "Error: stage collector current is only $&ic0 A"
  quit 1
end
* figures go to a file of their own, apart from ngspice's messages
print vdd_v >> model_stage_figures.txt
print stage_ic_ma >> model_stage_figures.txt

* ==============================================================================
* Y at 30 GHz, port 1 at in, port 2 at out
* ==============================================================================

sp lin 1 30G 30G
let freq_hz   = real(frequency)
let st_y11_re = real(y_1_1)
let st_y11_im = imag(y_1_1)
let st_y12_re = real(y_1_2)
let st_y12_im = imag(y_1_2)
let st_y21_re = real(y_2_1)
let st_y21_im = imag(y_2_1)
let st_y22_re = real(y_2_2)
let st_y22_im = imag(y_2_2)
let stage_gm_ms    = 1e3*mag(y_2_1)
let stage_rout_ohm = 1/real(y_2_2)
print freq_hz >> model_stage_figures.txt
print st_y11_re >> model_stage_figures.txt
print st_y11_im >> model_stage_figures.txt
print st_y12_re >> model_stage_figures.txt
print st_y12_im >> model_stage_figures.txt
print st_y21_re >> model_stage_figures.txt
print st_y21_im >> model_stage_figures.txt
print st_y22_re >> model_stage_figures.txt
print st_y22_im >> model_stage_figures.txt
print stage_gm_ms >> model_stage_figures.txt
print stage_rout_ohm >> model_stage_figures.txt

* ==============================================================================
* DC cubic of the output current against the input voltage
* ==============================================================================

* The bias tee is opened and in is driven directly, because through the
* mirror's Rb1 the base current would pull in away from the swept value.
* The grid is symmetric about the bias, so the odd fit below is blind to
* the even terms. The cubic term is a few uA on mA, so the sweep is solved
* to a tighter reltol than the corner's.
alter rbias = 1e15
alter rdrive = 1m
option reltol=1e-7
let vlo  = op1.vin0 - 15m
let vhi  = op1.vin0 + 15m
dc vdrive $&vlo $&vhi 1m

let x  = v(drive) - mean(v(drive))
let y  = i(vic) - op1.ic0
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let p1 = mean(x*y)
let p3 = mean(x^3*y)
let a1 = (p1*s6 - p3*s4) / (s2*s6 - s4^2)
let a3 = (s2*p3 - s4*p1) / (s2*s6 - s4^2)
let st_vip3_v = sqrt(4/3*abs(a1/a3))

print st_vip3_v >> model_stage_figures.txt
.endc
.end

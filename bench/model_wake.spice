beglna model_wake: enable and disable timing and supply current of the stage
* ------------------------------------------------------------------------------
* model_wake.spice   stage enable transient with its supply network
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_input.spice
.include ../ip/lna_output.spice
.include ../ip/lna_decap.spice
.include ../ip/match_in.spice
.include ../ip/stage.spice
.include ../ip/match_out.spice
.include ../ip/supply.spice
.include fixture.spice

Xpkg  vdd   feed 0 package
Xbias iref  feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN rises at 20 ns and falls at 140 ns; the run starts from the disabled state
Ven   enx   0    pulse(0 {vdd} 20n 100p 100p 120n 1)
Ren   enx   en   1k
Rlp   lpx   lp   1k

* ==============================================================================
* Supply line and decoupling, as in beglna
* ==============================================================================

Xsup   vdd   nvdd  0    supply

* ==============================================================================
* Stage, terminated by its match networks
* ==============================================================================

* The RF ports end in the macro's own networks into 50 ohm, because a choke
* on the collector would hold its current through the enable edges, and the
* bias node's settling is set by Cb1 and its damper.
Rin    rfin  0     50
Xin    rfin  in    nb    0    match_in
Xamp   in    out   nb    nvdd 0  iref en lp stage
Xout   out   rfout nvdd  0    match_out
Rout   rfout 0     50

.control
save v(en) v(xpkg.src) i(l.xout.xlo.xl1.l1) i(v.xpkg.vpin) i(v.xbias.vref)
tran 20p 160n 0 20p

* ==============================================================================
* Supply current, disabled and enabled
* ==============================================================================

* disabled: supply pin alone, over the 10 ns before EN rises
* enabled: supply pin and reference pin, over the 10 ns before EN falls
let isupply  = i(v.xpkg.vpin) + i(v.xbias.vref)
let idd_off_a = -1
let idd_on_a  = -1
meas tran idd_off_a avg i(v.xpkg.vpin) from=10n  to=20n
meas tran idd_on_a  avg isupply        from=130n to=140n
if idd_on_a = -1
  echo "Error: no enabled supply average"
  quit 1
end

* collector current over the same window, which flows against Lo's
* reference direction
meas tran stage_ic_a avg i(l.xout.xlo.xl1.l1) from=130n to=140n
let stage_ic_ma = -1e3*stage_ic_a

let vdd_v = v(xpkg.src)[0]
* figures go to a file of their own, apart from ngspice's messages
print vdd_v >> model_wake_figures.txt
print idd_off_a >> model_wake_figures.txt
print idd_on_a >> model_wake_figures.txt
print stage_ic_ma >> model_wake_figures.txt

set wr_singlescale
set wr_vecnames
wrdata model_wake.txt v(en) i(l.xout.xlo.xl1.l1)
.endc
.end

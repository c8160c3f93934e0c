beglna amplify: gain of a 30 GHz tone after enable
* ------------------------------------------------------------------------------
* amplify.spice   transient gain of a -40 dBm tone after enable
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

* ==============================================================================
* Stimulus
* ==============================================================================

.param pav_dbm = -40
.param vemf    = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN starts low, because npn13G2 self-heating stalls at zero current
Ven   enx  0    pulse(0 {vdd} 2n 100p 100p 1 2)
Ren   enx  en   1k
Rlp   lpx  lp   1k

Vsrc  nsrc  0     dc 0 sin(0 {vemf} 30G)
Rsrc  nsrc  rfin  50
Rload rfout 0     50

* ==============================================================================
* Macro
* ==============================================================================

Xpkg  vdd  feed 0 package
Xbias iref feed 0 biasgen
Xdut  rfin rfout vdd 0 iref en lp beglna

* 1 ps steps read the gain about 0.1 dB below 0.5 ps steps, on the low side
* of the row.
.control
save v(nsrc) v(rfout)
tran 1p 102.2n 0 1p
set wr_singlescale
set wr_vecnames
wrdata amplify.txt v(nsrc) v(rfout)
.endc
.end

beglna iip3: two-tone input IP3 at 30 GHz
* ------------------------------------------------------------------------------
* iip3.spice   two equal tones at 29.9 and 30.1 GHz
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

* ==============================================================================
* Stimulus
* ==============================================================================

* each tone -30 dBm available, about 20 dB under the expected IIP3
.param pav_dbm = -30
.param vtone   = {2*sqrt(2*50*1e-3*pow(10, pav_dbm/10))}

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN starts low, because npn13G2 self-heating stalls at zero current
Ven   enx   0     pulse(0 {vdd} 2n 100p 100p 1 2)
Ren   enx   en    1k
Rlp   lpx   lp    1k

Vf1   nsrc  nmid  dc 0 sin(0 {vtone} 29.9G)
Vf2   nmid  0     dc 0 sin(0 {vtone} 30.1G)
Rsrc  nsrc  rfin  50
Rload rfout 0     50

* ==============================================================================
* Macro
* ==============================================================================

Xpkg  vdd  feed 0 package
Xbias iref feed 0 biasgen
Xdut  rfin rfout vdd 0 iref en lp beglna

* The 10 ns window from 92 ns holds whole periods of every tone and product,
* and starts after the bias has settled. Steps are held at 0.5 ps, because at
* 1 ps the truncation control shortens a quarter of the steps in the window
* and the run read IIP3 2.6 dB low. 0.25 ps agreed with 0.5 ps within 0.02 dB.
.control
save v(nsrc) v(rfout)
tran 0.5p 102.2n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(nsrc) v(rfout)
.endc
.end

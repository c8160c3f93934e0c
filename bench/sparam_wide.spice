beglna sparam_wide: S-parameters from 0.1 to 200 GHz
* ------------------------------------------------------------------------------
* sparam_wide.spice   two-port S-parameters to 200 GHz, enabled, 50 ohm ports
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

.csparam Rbase=50

.control
op
sp lin 2000 0.1G 200G
wrs2p beglna_wide.s2p
.endc
.end

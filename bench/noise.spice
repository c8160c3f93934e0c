beglna noise: noise figure from 26 to 34 GHz from .noise
* ------------------------------------------------------------------------------
* noise.spice   noise figure, 26 to 34 GHz, 50 ohm source and load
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

* source and load are noiseless, and 4kT0R of the source is added below,
* because ngspice does not honour a resistor's own temperature in .noise
Vsrc  nsrc  0     dc 0 ac 1
Rsrc  nsrc  rfin  50 noisy=0
Rload rfout 0     50 noisy=0

Xdut  rfin rfout vdd 0 iref en lp beglna

.control
op
noise v(rfout) Vsrc lin 17 26G 34G
setplot noise1
let t0 = 290
let kb = 1.380649e-23
let f  = 1 + inoise_spectrum^2 / (4*kb*t0*50)
let nf = 10*log10(f)

set wr_singlescale
set wr_vecnames
wrdata noise.txt nf

* the ninth of 17 points is 30 GHz
let f30 = frequency[8]
if abs(f30 - 30e9) > 1
  echo "Error: the noise sweep misses 30 GHz"
  quit 1
end
let nf_db = nf[8]
echo "nf_db = $&nf_db"
.endc
.end

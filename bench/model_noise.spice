beglna model_noise: noise figure of the macro at 30 GHz from .noise
* ------------------------------------------------------------------------------
* model_noise.spice   macro noise figure at 30 GHz, 50 ohm source and load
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
let vdd_v = v(xpkg.src)
let ic1   = i(l.xdut.xamp.xae1.l1) - i(l.xdut.xamp.xab1.l1)
if ic1 < 1m
  echo "Error: Q1 collector current is only $&ic1 A"
  quit 1
end
let stage_ic_ma = ic1*1e3
* figures go to a file of their own, apart from ngspice's messages
print vdd_v >> model_noise_figures.txt
print stage_ic_ma >> model_noise_figures.txt

noise v(rfout) Vsrc lin 1 30G 30G
setplot noise1
let t0      = 290
let kb      = 1.380649e-23
let freq_hz = real(frequency)
let nf_db   = 10*log10(1 + inoise_spectrum^2 / (4*kb*t0*50))
print freq_hz >> model_noise_figures.txt
print nf_db >> model_noise_figures.txt
.endc
.end

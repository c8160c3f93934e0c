beglna terminate: ringing after enable with either port open or shorted
* ------------------------------------------------------------------------------
* terminate.spice   four macros, each with one port open or shorted
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

* ==============================================================================
* Stimulus
* ==============================================================================

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

* EN starts low, because npn13G2 self-heating stalls at zero current
Ven   enx  0    pulse(0 {vdd} 2n 100p 100p 1 2)

* The simulator has no noise to start an oscillation, so a 1 mV doublet in
* each 50 ohm termination kicks every copy once the bias has settled. Its zero
* area leaves the bias network undisturbed.
Vkick kick 0    pwl(0 0 200n 0 200.001n 1m 200.003n -1m 200.004n 0)

* ==============================================================================
* Terminations
* ==============================================================================

* 1 Gohm keeps the DC level of an open, capacitively coupled pad defined

* RFIN open
Xpkg1  vdd1  feed1 0 package
Xbias1 iref1 feed1 0 biasgen
Ren1   enx   en1    1k
Rlp1   lpx   lp1    1k
Ropen1 rfin1 0      1g
Rload1 rfout1 kick  50
Xdut1  rfin1 rfout1 vdd1 0 iref1 en1 lp1 beglna

* RFIN shorted
Xpkg2  vdd2  feed2 0 package
Xbias2 iref2 feed2 0 biasgen
Ren2   enx   en2    1k
Rlp2   lpx   lp2    1k
Rload2 rfout2 kick  50
Xdut2  0     rfout2 vdd2 0 iref2 en2 lp2 beglna

* RFOUT open
Xpkg3  vdd3  feed3 0 package
Xbias3 iref3 feed3 0 biasgen
Ren3   enx   en3    1k
Rlp3   lpx   lp3    1k
Rsrc3  rfin3 kick   50
Ropen3 rfout3 0     1g
Xdut3  rfin3 rfout3 vdd3 0 iref3 en3 lp3 beglna

* RFOUT shorted
Xpkg4  vdd4  feed4 0 package
Xbias4 iref4 feed4 0 biasgen
Ren4   enx   en4    1k
Rlp4   lpx   lp4    1k
Rsrc4  rfin4 kick   50
Xdut4  rfin4 0      vdd4 0 iref4 en4 lp4 beglna

* ==============================================================================
* Run
* ==============================================================================

* The bias settles at coarse steps. The run then pauses at 199 ns and resumes
* with the step limit at tstep (0.125 ps), because gear at 1 ps damps an 80 GHz
* oscillation faster than a slow one grows, and at 0.25 ps it still takes about
* 0.7/ns off a 118 GHz one. ngspice rereads the limit when a transient resumes,
* and nostepsizelimit sets it to tstop/50 before that.
.control

* supply pin, Q1 emitter return and Q2 collector access of each copy
save i(v.xpkg1.vpin) i(l.xdut1.xamp.xae1.l1) i(l.xdut1.xout.xac2.l1)
save i(v.xpkg2.vpin) i(l.xdut2.xamp.xae1.l1) i(l.xdut2.xout.xac2.l1)
save i(v.xpkg3.vpin) i(l.xdut3.xamp.xae1.l1) i(l.xdut3.xout.xac2.l1)
save i(v.xpkg4.vpin) i(l.xdut4.xamp.xae1.l1) i(l.xdut4.xout.xac2.l1)

set nostepsizelimit
stop when time > 199n
tran 0.125p 206n
unset nostepsizelimit
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata terminate.txt
+ i(v.xpkg1.vpin) i(l.xdut1.xamp.xae1.l1) i(l.xdut1.xout.xac2.l1)
+ i(v.xpkg2.vpin) i(l.xdut2.xamp.xae1.l1) i(l.xdut2.xout.xac2.l1)
+ i(v.xpkg3.vpin) i(l.xdut3.xamp.xae1.l1) i(l.xdut3.xout.xac2.l1)
+ i(v.xpkg4.vpin) i(l.xdut4.xamp.xae1.l1) i(l.xdut4.xout.xac2.l1)
.endc
.end

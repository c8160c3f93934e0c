* ------------------------------------------------------------------------------
* beglna_macro.spice   connectivity of the drawn macro, for LVS only
* ------------------------------------------------------------------------------
*
* The simulated macro is ip/beglna.spice. Here every line, coil, pad and
* access strap is the wire that it is at DC, so its two ends are one net:
*   rfin  pad, tli1                   rfin = ti
*   Ls, Lp, the b1 access             na = b1 = nb, which is also bias
*   c2 access, tlo1, Lo, tvdd, pad    c2r = no = nvdd = vdd, Ro across it
*   tlo2, rfout pad                   to = rfout
*   e1 and gb2 straps and access      e1 = gb2 = vss

.include ../ip/lna_core.spice
.include ../ip/lna_input.spice
.include ../ip/lna_output.spice
.include ../ip/lna_decap.spice

.subckt beglna_macro rfin rfout vdd vss iref en lp
Xcore  na  vss  c2  vss  na  vdd  vss  iref  en  lp  lna_core
Xin    rfin  na  na  vss  lna_input
Xout   c2  vdd  vdd  vdd  rfout  vss  lna_output
Xdecap vdd  vss  lna_decap
.ends beglna_macro

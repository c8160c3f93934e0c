* ------------------------------------------------------------------------------
* beglna.spice   30 GHz LNA macro, top level
* ------------------------------------------------------------------------------

.include swcpw.spice
.include coil.spice
.include pad.spice
.include lna_input.spice
.include lna_output.spice
.include lna_decap.spice
.include match_in.spice
.include stage.spice
.include match_out.spice
.include supply.spice
.include lna_core.spice

.subckt beglna rfin rfout vdd vss iref en lp

Xin    rfin  ti2   nb    vss  match_in
Xamp   ti2   tc2   nb    nvdd vss  iref en lp stage
Xout   tc2   rfout nvdd  vss  match_out
Xsup   vdd   nvdd  vss  supply
.ends beglna

beglna c2_port: resistance into c2 with the output match replaced by a port
* ------------------------------------------------------------------------------
* c2_port.spice   core output resistance from 40 to 200 GHz
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

* ==============================================================================
* Macro without its output match
* ==============================================================================

* Port 2 sits outside c2's access, where the output line starts. The supply
* network is beglna's. Rser and c2's access are match_out's, and the output
* leaf's Ro and Cout are shorted on the supply node, out of the path.
.subckt core_port rfin out vdd vss iref en lp
Xin    rfin  ti2   nb    vss  match_in
Xamp   ti2   tc2   nb    nvdd vss  iref en lp stage
Xsup   vdd   nvdd  vss  supply
Xnet   tc2   c2r   nvdd  nvdd  nvdd  vss   output_network
Xac2   c2r   out   access

* ideal feed and block of the port
Lfeed  out   nvdd  1u
.ends core_port

* ==============================================================================
* Ports
* ==============================================================================

Xpkg  vdd  feed 0 package
Xbias iref feed 0 biasgen

* lp low; the low-power rows set lpmode = 1
.param lpmode = 0
Vlp   lpx  0    {lpmode*vdd}

Ven   enx  0    {vdd}
Ren   enx  en   1k
Rlp   lpx  lp   1k

V1    rfin  0   dc 0 ac 1 portnum 1 z0 50
Cblk  tc2   p2  1u
V2    p2    0   dc 0 ac 1 portnum 2 z0 50

Xdut  rfin tc2 vdd 0 iref en lp core_port

* ==============================================================================
* Run
* ==============================================================================

* points below 40 GHz are lifted out of the minimum
.control
op
sp lin 2000 0.1G 200G
let zc2   = 50*(1 + s_2_2)/(1 - s_2_2)
let below = real(frequency) lt 40e9
let rc2   = real(zc2) + below*1e6
let r_c2_min_ohm = vecmin(rc2)
echo "r_c2_min_ohm = $&r_c2_min_ohm"
.endc
.end

beglna c2_port: resistance into c2 with the output match replaced by a port
* ------------------------------------------------------------------------------
* c2_port.spice   core output resistance from 40 to 200 GHz
* ------------------------------------------------------------------------------

.include ../ip/beglna.spice
.include fixture.spice

* ==============================================================================
* Macro without its output match
* ==============================================================================

* The input match, straps and supply are copied from beglna and must follow
* it. Port 2 sits outside c2's access, where the output line starts.
.subckt core_port rfin tc2 vdd vss iref en
Xpadi  rfin  pi1   vss pad
Xtli1  pi1   ti1   vss swcpw len=100u
XCin   ti1   na    cap_cmim w=29u l=29u
XLp    na    nb    vss coil ind=150p cp=8f
XLs    na    ls1   vss coil ind=6p cp=3f
Xtli2  ls1   ti2   vss swcpw len=30u
Xab1   ti2   b1a   access
XCb1   nb    vss   cap_cmim w=36.5u l=36.5u
XRdb   nb    ndb   vss rppd w=4u l=0.4u
XCdb   ndb   vss   cap_cmim w=36.5u l=36.5u

Xsb1x  b1a   nb1x  strap len=4.8u   wid=4u   rsh=0.110
Xsb1b  nb1x  nb1f  strap len=17.05u wid=1.9u rsh=0.110 paths=2
Xsb1f  nb1f  b1    strap len=2.44u  wid=2.4u rsh=0.110 paths=8
Xse1   e1    e1a   strap len=8.49u  wid=3.7u paths=8
Xae1   e1a   vss   access
Xagb2b gb2   ngb2  strap len=4.13u  wid=1.44u rsh=0.110 paths=2
Xagb2t ngb2  vss   strap len=11.8u  wid=1.72u rsh=0.018 paths=2
Xsc2s  c2    nc2p  strap len=3.22u  wid=3.7u paths=8
Xsc2p  nc2p  nc2x  strap len=17.05u wid=2.2u paths=2
Xsc2x  nc2x  c2a   strap len=15.2u  wid=2.8u
Xcore  b1    e1    c2   gb2  nb  nvdd vss iref en lna_core
Xac2   c2a   tc2   access

Xtvdd  vdd   nvdd  vss swcpw len=100u z0=30
XCdd   nvdd  vss   cap_cmim w=36.5u l=36.5u
XRdd   nvdd  nddp  vss rppd w=4u l=0.35u
XCddp  nddp  vss   cap_cmim w=73u l=73u

* ideal feed and block of the port
Lfeed  tc2   nvdd  1u
.ends core_port

* ==============================================================================
* Ports
* ==============================================================================

Xpkg  vdd  feed 0 package
Xbias iref feed 0 biasgen
Ven   enx  0    {vdd}
Ren   enx  en   1k

V1    rfin  0   dc 0 ac 1 portnum 1 z0 50
Cblk  tc2   p2  1u
V2    p2    0   dc 0 ac 1 portnum 2 z0 50

Xdut  rfin tc2 vdd 0 iref en core_port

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

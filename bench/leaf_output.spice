beglna leaf_output: series impedance of Cout at 30 GHz
* ------------------------------------------------------------------------------
* leaf_output.spice   Cout between no and to, with its straps
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_output.spice
.include ../ip/match_out.spice

* Rser's ends and Ro's supply end on the ground. The series arm from no to
* to is -1/Y21, whatever hangs from either port to the ground.
V1    no   0  dc 0 ac 1 portnum 1 z0 50
V2    to   0  dc 0 ac 1 portnum 2 z0 50
Xdut  0    0  no   0    to   0    output_network

.control
sp lin 1 30G 30G
let z = -1/y_2_1
let zcout_ohm = mag(z)
let rcout_ohm = real(z)
let xcout_ohm = imag(z)
echo "zcout_ohm = $&zcout_ohm"
echo "rcout_ohm = $&rcout_ohm"
echo "xcout_ohm = $&xcout_ohm"
.endc
.end

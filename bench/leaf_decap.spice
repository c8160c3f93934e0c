beglna leaf_decap: impedance of the supply decoupling at 30 GHz
* ------------------------------------------------------------------------------
* leaf_decap.spice   Cdd and its damper at the local supply, with their straps
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/pad.spice
.include ../ip/lna_decap.spice
.include ../ip/supply.spice

* 1 A into the supply node, so its voltage reads the impedance; 1 Gohm gives
* the plates a DC path
I1    0    nvdd dc 0 ac 1
Rdc   nvdd 0    1g
Xdut  nvdd 0    decoupling

.control
ac lin 1 30G 30G
let z = v(nvdd)
let zdecap_ohm = mag(z)
let rdecap_ohm = real(z)
let xdecap_ohm = imag(z)
echo "zdecap_ohm = $&zdecap_ohm"
echo "rdecap_ohm = $&rdecap_ohm"
echo "xdecap_ohm = $&xdecap_ohm"
.endc
.end

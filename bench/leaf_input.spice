beglna leaf_input: impedance of Lp's cold-end short at 30 GHz
* ------------------------------------------------------------------------------
* leaf_input.spice   Cb1 and its damper at nb, with their straps
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_input.spice
.include ../ip/match_in.spice

* Cin's ends on the ground, where they do not reach nb
* 1 A into nb, so its voltage reads the impedance; 1 Gohm gives the plates a
* DC path
I1    0    nb   dc 0 ac 1
Rdc   nb   0    1g
Xdut  0    0  nb   0    input_network

.control
ac lin 1 30G 30G
let z = v(nb)
let zshort_ohm = mag(z)
let rshort_ohm = real(z)
let xshort_ohm = imag(z)
echo "zshort_ohm = $&zshort_ohm"
echo "rshort_ohm = $&rshort_ohm"
echo "xshort_ohm = $&xshort_ohm"
.endc
.end

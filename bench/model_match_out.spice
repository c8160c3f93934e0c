beglna model_match_out: ABCD of the output match at 30 GHz
* ------------------------------------------------------------------------------
* model_match_out.spice   output match alone, ABCD at 30 GHz
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_output.spice
.include ../ip/lna_decap.spice
.include ../ip/match_out.spice
.include ../ip/supply.spice
.include fixture.spice

* ==============================================================================
* Supply line and decoupling, as in beglna
* ==============================================================================

* Lo and Ro return through the macro's own supply network. Returned to an
* ideal ground, the block cascade read 0.64 dB more gain than the macro at
* fast_cold.
Xpkg   vdd   feed  0 package
Xsup   vdd   nvdd  0    supply

* ==============================================================================
* Ports
* ==============================================================================

Cblk1  p1    in    1u
V1     p1    0     dc 0 ac 1 portnum 1 z0 50
V2     rfout 0     dc 0 ac 1 portnum 2 z0 50

Xout   in    rfout nvdd 0 match_out

.control
sp lin 1 30G 30G

* ==============================================================================
* ABCD from Y, in to rfout
* ==============================================================================

let out_a = -y_2_2 / y_2_1
let out_b = -1 / y_2_1
let out_c = -(y_1_1*y_2_2 - y_1_2*y_2_1) / y_2_1
let out_d = -y_1_1 / y_2_1

let out_a_re = real(out_a)
let out_a_im = imag(out_a)
let out_b_re = real(out_b)
let out_b_im = imag(out_b)
let out_c_re = real(out_c)
let out_c_im = imag(out_c)
let out_d_re = real(out_d)
let out_d_im = imag(out_d)

* ==============================================================================
* Loss under a conjugate match
* ==============================================================================

* Gmax of a reciprocal passive network is K - sqrt(K^2 - 1)
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let k   = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2*mag(s_1_2*s_2_1))
let match_out_loss_db = -10*log10(real(k - sqrt(k^2 - 1)))

let freq_hz = real(frequency)
* figures go to a file of their own, apart from ngspice's messages
print freq_hz >> model_match_out_figures.txt
print out_a_re >> model_match_out_figures.txt
print out_a_im >> model_match_out_figures.txt
print out_b_re >> model_match_out_figures.txt
print out_b_im >> model_match_out_figures.txt
print out_c_re >> model_match_out_figures.txt
print out_c_im >> model_match_out_figures.txt
print out_d_re >> model_match_out_figures.txt
print out_d_im >> model_match_out_figures.txt
print match_out_loss_db >> model_match_out_figures.txt
.endc
.end

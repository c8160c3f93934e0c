beglna model_match_in: ABCD of the input match at 30 GHz
* ------------------------------------------------------------------------------
* model_match_in.spice   input match alone, ABCD at 30 GHz
* ------------------------------------------------------------------------------

.include ../ip/swcpw.spice
.include ../ip/coil.spice
.include ../ip/pad.spice
.include ../ip/lna_input.spice
.include ../ip/match_in.spice

* nb keeps Cb1 and its damper, its own RF short, and nothing else
V1    rfin 0  dc 0 ac 1 portnum 1 z0 50
V2    out  0  dc 0 ac 1 portnum 2 z0 50

Xin   rfin out nb 0 match_in

.control
sp lin 1 30G 30G

* ==============================================================================
* ABCD from Y, rfin to out
* ==============================================================================

let in_a = -y_2_2 / y_2_1
let in_b = -1 / y_2_1
let in_c = -(y_1_1*y_2_2 - y_1_2*y_2_1) / y_2_1
let in_d = -y_1_1 / y_2_1

let in_a_re = real(in_a)
let in_a_im = imag(in_a)
let in_b_re = real(in_b)
let in_b_im = imag(in_b)
let in_c_re = real(in_c)
let in_c_im = imag(in_c)
let in_d_re = real(in_d)
let in_d_im = imag(in_d)

* ==============================================================================
* Loss under a conjugate match
* ==============================================================================

* Gmax of a reciprocal passive network is K - sqrt(K^2 - 1)
let det = s_1_1*s_2_2 - s_1_2*s_2_1
let k   = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(det)^2) / (2*mag(s_1_2*s_2_1))
let match_in_loss_db = -10*log10(real(k - sqrt(k^2 - 1)))

let freq_hz = real(frequency)
* figures go to a file of their own, apart from ngspice's messages
print freq_hz >> model_match_in_figures.txt
print in_a_re >> model_match_in_figures.txt
print in_a_im >> model_match_in_figures.txt
print in_b_re >> model_match_in_figures.txt
print in_b_im >> model_match_in_figures.txt
print in_c_re >> model_match_in_figures.txt
print in_c_im >> model_match_in_figures.txt
print in_d_re >> model_match_in_figures.txt
print in_d_im >> model_match_in_figures.txt
print match_in_loss_db >> model_match_in_figures.txt
.endc
.end

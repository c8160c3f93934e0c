* ------------------------------------------------------------------------------
* lna_output.spice   collector resistor, output damper and DC block
* ------------------------------------------------------------------------------

.subckt lna_output c2 c2r no vdd to vss

* about 5 ohm in series with Q2's collector. It adds its resistance to the
* real part seen back into c2, which the extracted capacitance on c1 and c2
* had taken to 1.2 ohm at 200 GHz. l = 0.5 um is the kit's shortest rppd;
* 6 mA in 40 um is well inside its current rating. At 60 um its drawn heads
* put 41 fF on c2 and c2r, which narrowed the output band until S22 read
* -8.4 dB at slow_cold with Lo centred.
XRser  c2    c2r   vss rppd w=40u l=0.5u

* about 370 ohm across Lo lowers the node's Q so S22 holds from 28 to 32 GHz
* at every corner and over the mismatch seeds. Rser carries part of the
* damping.
XRo    no    vdd   vss rppd w=2u l=2.6u

* 160 fF series arm of the shunt-L match to 50 ohm
XCout  no    to    cap_cmim w=10.4u l=10.4u
.ends lna_output

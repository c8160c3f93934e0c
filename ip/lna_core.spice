* ------------------------------------------------------------------------------
* lna_core.spice   cascode, beta-helper mirror and power-down switches
* ------------------------------------------------------------------------------

.subckt lna_core b1 e1 c2 gb2 bias vdd vss iref en lp

* ==============================================================================
* Cascode
* ==============================================================================

* common emitter, 16 emitters at about 370 uA each. The kit draws each instance's
* area with a 10% sigma whatever its Nx, and Q1's junction capacitance sets
* S11, so eight instances of two emitters average the draw down to 3.5%.
XQ1a  c1  b1  e1  vss  npn13G2 Nx=2
XQ1b  c1  b1  e1  vss  npn13G2 Nx=2
XQ1c  c1  b1  e1  vss  npn13G2 Nx=2
XQ1d  c1  b1  e1  vss  npn13G2 Nx=2
XQ1e  c1  b1  e1  vss  npn13G2 Nx=2
XQ1f  c1  b1  e1  vss  npn13G2 Nx=2
XQ1g  c1  b1  e1  vss  npn13G2 Nx=2
XQ1h  c1  b1  e1  vss  npn13G2 Nx=2

* common base, same density and instance split as Q1, because Q2's
* capacitance sets S22; each base resistor feeds four instances
XQ2a  c2  b2a c1  vss  npn13G2 Nx=2
XQ2b  c2  b2a c1  vss  npn13G2 Nx=2
XQ2c  c2  b2a c1  vss  npn13G2 Nx=2
XQ2d  c2  b2a c1  vss  npn13G2 Nx=2
XQ2e  c2  b2b c1  vss  npn13G2 Nx=2
XQ2f  c2  b2b c1  vss  npn13G2 Nx=2
XQ2g  c2  b2b c1  vss  npn13G2 Nx=2
XQ2h  c2  b2b c1  vss  npn13G2 Nx=2

* 10 ohm in each base damps the cascode's output resistance above 60 GHz;
* more makes Q1 see an inductive load
XRb2a vb2 b2a vss  rsil w=2u l=1.5u
XRb2b vb2 b2b vss  rsil w=2u l=1.5u

* Cb2, 0.35 pF in two halves, each drawn against its Q2 base with its bottom
* plate on a via stack to the ground plane. Their loop is the gb2 strap in
* beglna, 3.7 pH from the drawn lengths. With 15 pH there the output
* resistance went negative near 100 GHz and K fell to -0.35 at 134 GHz
* (fast_cold, schematic).
XCb2a vb2 gb2 cap_cmim w=10.8u l=10.8u
XCb2b vb2 gb2 cap_cmim w=10.8u l=10.8u

* 73 kohm bleeder, 15 uA (0.3% of Ic). Without it c1 floats up to about
* Vb2 - 0.5 V while Q1 is off, and Vce1 reads 1.33 V when Q1 reaches 1%.
XRbl  c1  vss vss rppd w=0.5u l=142u

* ==============================================================================
* Vb2 divider
* ==============================================================================

* Vb2 = VDD/2 + Vbe(diodes), so Vce1 and Vce2 share the supply. The diodes run
* at a seventh of Q2's current density. That puts Vce1 near 1.13 V at 2.4 V
* and makes it fall by about 0.2 mV/K, as fast as its Vt ln(100) rise on the
* enable edges grows, so both edges keep their margin hot and cold.

* 28 mV at 2.4 V
XMPd  dtop voff vdd  vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* about 1.3 kohm each, 0.33 mA at 2.4 V; half the Thevenin resistance of
* 2.5 kohm halves the shift of Vb2 with Q2's base current (15 uA at slow_hot).
* R1 is 2.3 um and R2 2.1 um to set Vb2 about 20 mV under the midpoint. With lp
* high Q2 reaches 1% of its halved current at a lower Vbe, and from the
* midpoint Vce1 peaked at 1.304 V on the enable edge at slow_hot, 2.4 V.
XR1   dtop vdiv vss  rppd w=0.5u l=2.3u
XR2   vdiv dd1  vss  rppd w=0.5u l=2.1u

* 15 kohm in each diode's base lifts the string by Ib Rbd, so vdiv follows
* Q2's base-current drop as beta moves over the corners
XQd1  dd1  db1  dd2  vss npn13G2 Nx=8
XRbd1 dd1  db1  vss  rppd w=0.5u l=29u
XQd2  dd2  db2  vss  vss npn13G2 Nx=8
XRbd2 dd2  db2  vss  rppd w=0.5u l=29u

* 3.75 pF sets a 5 ns rise. A faster Vb2 charges c1 through Q2 with more than
* 1% of Ic while Vce2 is still near VDD.
XCd   vdiv vss  cap_cmim w=50u l=50u

* 400 ohm keeps Cd off Q2's base at RF
XRs   vdiv vb2  vss  rppd w=0.5u l=0.5u

* weak clamp, so Vb2 falls over several ns and Q2's Cjc current stays small
XMNc2 vdiv voff vss  vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ==============================================================================
* Beta-helper mirror
* ==============================================================================

* about 30 mV at 300 uA. The well is tied to the pin, so no body effect adds
* to the drop, and the reference pin keeps 0.29 V to VDD at slow_cold, 2.0 V.
XMPr  hb   bgate iref iref sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* 2.9 kohm drops Vce(Qref) from 2 Vbe to 0.72 V at tt, below Vce1, so that
* Qref ends cooler than a two-emitter Q1 instance and its slower thermal
* tail stays inside the 1% wake band (2.05 kohm left it 1.7% high at
* slow_cold)
XRc   hb   cref vss rppd w=1u l=10.8u

* one emitter against sixteen in Q1. Its thermal time constant is about 10 ns
* against 5 ns for Q1, so Ic overshoots while Qref warms. Qref runs cooler
* than Q1 to keep that tail near 1%; at 1.25 Vce1 it reached 2% at slow_cold.
XQref cref bref eref vss npn13G2 Nx=1

* 40 ohm of rsil under Qref's emitter lifts the mirror above 16:1 by up to
* exp(Iref Re/Vt); Q1's own emitter resistance and self-heating take part of
* that back, and Q1 runs near 20:1 at 285 uA (bias bench), while with lp high
* the undegenerated Qref2 sets Q1 near 16:2. rsil's 3100 ppm/K is close to
* Vt's own 1/T, so the lift holds over temperature.
XRe1  eref vss  vss  rsil w=2u l=10u

* eight emitters at about 150 uA, for the reference pin's headroom
XQh   hc   hb   hel  vss npn13G2 Nx=8

* Qh's collector sits half of hel below VDD, because Rhc is half of Rh. That
* holds Vce(Qh) near 1.03 V at 2.4 V, under the 1.3 V limit, and keeps its
* base-collector junction within 0.3 V of forward bias at 2.0 V and -40 C.
* MPh is switched with MPr, so no path is left when disabled.
XMPh  htop bgate vdd  vdd sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRhc  htop hc   vss  rppd w=0.5u l=5.5u

* hc is clamped until the helper's base is released, and then rises through
* Rhc into 0.6 pF (1.8 ns). On the enable edge Qh saturates and charges the
* bias node with about 0.35 mA at a Vce near zero. With the collector on
* VDD it had charged it at 2.1 V.
XChc  hc   vss  cap_cmim w=20u l=20u

* 6 kohm, 140 uA pull-down keeps the helper on through transients and sets
* the drop across Rhc
XRh   hel  vss  vss  rppd w=0.5u l=11.3u

* 1 pF holds hb to 0.3 V/ns. A faster hb drew a spike of about 3 mA from the
* supply, whose ringing in Lo read as Q2 current while c1 still sat 0.16 V
* high.
XChb  hb   vss  cap_cmim w=25.8u l=25.8u

* base feeds 1:16, so the base-current drops match over beta
XRbref hel bref vss rppd w=0.5u l=7.7u
XRb1   hel bias vss rppd w=4u   l=3.8u

* clamps: the 4 pF bias node falls within 1 ns. The helper's base is held by
* MNc3 before MPr opens and by MNc4, on MPr's own gate, until MPr is on, so
* the charge of the reference pin and MPr's channel charge go to VSS and do
* not kick the helper. MNc5 and MNc6 hold Qh's collector the same way, so it
* falls with the bias node on the falling edge and rises only after hb.
XMNc1 bias boff   vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNc3 hb   boff   vss vss sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNc4 hb   bgate  vss vss sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNc5 hc   boff   vss vss sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNc6 hc   bgate  vss vss sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ==============================================================================
* Low-power mode
* ==============================================================================

* second reference, one emitter beside Qref. With lp high the mirror runs
* 16:2 and Q1 carries half its current, while both references stay at Q1's
* current density, so their Vbe still tracks.
XQref2  cref  bref2 vss  vss npn13G2 Nx=1

* The switch sits in the base feed, where it carries under 1 uA. In the
* emitter it would carry the whole 150 uA and, at some hundred ohms on, leave
* the ratio near 16:1.5. 10 um keeps its drop under a fifth of Rbref2's at
* slow_hot, where the gate overdrive is least.
XMNl    hel   lpon  hl2  vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRbref2 hl2   bref2 vss  rppd w=0.5u l=7.7u

* weak clamp while lp is low, so that leakage into a floating base cannot
* turn Qref2 on at 85 C
XMNc7   bref2 lpoff vss  vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lp buffer; the clamp lets go one stage before the switch closes
XMNl1   lpoff lp    vss  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPl1   lpoff lp    vdd  vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNl2   lpon  lpoff vss  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPl2   lpon  lpoff vdd  vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==============================================================================
* Enable
* ==============================================================================

* Vb2 must be up before Q1 conducts and Q1 off before Vb2 falls. Each group
* gets an inverter with one leg through an rppd into a cap_cmim: the bias
* release waits 13 to 21 ns for Vb2 (within 30 mV of final by then), and the
* Vb2 clamp follows the bias clamp by 5 to 7 ns. Three inverters after each
* RC node square the slow ramp before it reaches a clamp.

XMN1  enb  en   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1  enb  en   vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias release delay, 22 kohm and 1 pF
XMPa  ra   enb  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRa   ra   bon  vss rppd w=0.5u l=42u
XMNa  bon  enb  vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCa   bon  vss  cap_cmim w=25.8u l=25.8u

* bias clamp drive
XMNb1 bs1  bon  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb1 bs1  bon  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb2 bs2  bs1  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb2 bs2  bs1  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb  boff bs2  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPb  boff bs2  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* MPr gate, two stages after the clamps; the weak pull-down turns MPr on slowly
XMNb4 bs4  boff vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb4 bs4  boff vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb5 bgate bs4 vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb5 bgate bs4 vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Vb2 clamp delay, 14 kohm and 0.5 pF
XMPv  von  enb  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNv  rv   enb  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRv   von  rv   vss rppd w=0.5u l=27u
XCv   von  vss  cap_cmim w=18.3u l=18.3u

* Vb2 clamp drive
XMNw1 vs1  von  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPw1 vs1  von  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNw2 vs2  vs1  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPw2 vs2  vs1  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNw  voff vs2  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPw  voff vs2  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends lna_core

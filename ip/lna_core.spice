* ------------------------------------------------------------------------------
* lna_core.spice   cascode, beta-helper mirror and power-down switches
* ------------------------------------------------------------------------------

.subckt lna_core b1 e1 c2 gb2 bias vdd vss iref en

* ==============================================================================
* Cascode
* ==============================================================================

* common emitter, 16 emitters at 300 uA each
XQ1a  c1  b1  e1  vss  npn13G2 Nx=8
XQ1b  c1  b1  e1  vss  npn13G2 Nx=8

* common base, same density as Q1
XQ2a  c2  b2a c1  vss  npn13G2 Nx=8
XQ2b  c2  b2b c1  vss  npn13G2 Nx=8

* 10 ohm in each base damps the negative output resistance that Cb2's 15 pH
* return gives from 70 to 160 GHz; more makes Q1 see an inductive load
XRb2a vb2 b2a vss  rsil w=2u l=1.5u
XRb2b vb2 b2b vss  rsil w=2u l=1.5u

* 0.35 pF with its 15 pH return resonates near 70 GHz, above the band
XCb2  vb2 gb2 cap_cmim w=15.3u l=15.3u

* bleeder keeps c1 from floating up while Q1 is off
XRbl  c1  vss vss rppd w=0.5u l=142u

* ==============================================================================
* Vb2 divider
* ==============================================================================

XMPd  dtop voff vdd  vdd sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XR1   dtop vdiv vss  rppd w=0.5u l=2.2u
XR2   vdiv dd1  vss  rppd w=0.5u l=2.2u
XQd1  dd1  db1  dd2  vss npn13G2 Nx=8
XRbd1 dd1  db1  vss  rppd w=0.5u l=29u
XQd2  dd2  db2  vss  vss npn13G2 Nx=8
XRbd2 dd2  db2  vss  rppd w=0.5u l=29u
XCd   vdiv vss  cap_cmim w=50u l=50u
XRs   vdiv vb2  vss  rppd w=0.5u l=0.5u
XMNc2 vdiv voff vss  vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ==============================================================================
* Beta-helper mirror
* ==============================================================================

XMPr  hb   bgate iref iref sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XRc   hb   cref vss rppd w=1u l=3.4u
XQref cref bref vss  vss npn13G2 Nx=1
XQh   vdd  hb   hel  vss npn13G2 Nx=8
XRh   hel  vss  vss  rppd w=0.5u l=79u
XRbref hel bref vss rppd w=0.5u l=7.7u
XRb1   hel bias vss rppd w=4u   l=3.8u
XMNc1 bias boff vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNc3 hb   boff vss vss sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ==============================================================================
* Enable
* ==============================================================================

XMN1  enb  en   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1  enb  en   vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias release delayed, clamp fast
XMPa  ra   enb  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRa   ra   bon  vss rppd w=0.5u l=42u
XMNa  bon  enb  vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCa   bon  vss  cap_cmim w=25.8u l=25.8u
XMNb1  bs1  bon  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb1  bs1  bon  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb2  bs2  bs1  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb2  bs2  bs1  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb  boff bs2  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPb  boff bs2  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNb4  bs4  boff vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPb4  bs4  boff vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNb5  bgate bs4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPb5  bgate bs4 vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Vb2 release fast, clamp delayed
XMPv  von  enb  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNv  rv   enb  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRv   von  rv   vss rppd w=0.5u l=27u
XCv   von  vss  cap_cmim w=18.3u l=18.3u
XMNw1  vs1  von  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPw1  vs1  von  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNw2  vs2  vs1  vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPw2  vs2  vs1  vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNw  voff vs2  vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPw  voff vs2  vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ==============================================================================
* Wire loads
* ==============================================================================

XW1 c1   vss cparasitic c=6f
XW2 vb2  vss cparasitic c=4f
XW3 hb   vss cparasitic c=3f
XW4 hel  vss cparasitic c=4f
XW5 bref vss cparasitic c=2f
XW6 cref vss cparasitic c=2f
XW7 enb  vss cparasitic c=3f
XW8 boff vss cparasitic c=4f
XW9 voff vss cparasitic c=4f
.ends lna_core

.. ------------------------------------------------------------------------------
.. datasheet.rst   beglna 30 GHz LNA macro datasheet
.. ------------------------------------------------------------------------------

================
beglna datasheet
================

1 Design
========

beglna is a 30 GHz low-noise amplifier hard macro in IHP SG13G2 for the
receive front end of a millimetre-wave radio. It takes a 50 ohm RF source and
drives a 50 ohm next stage, typically a mixer. One npn13G2 common-emitter
stage under a common-base cascode gives the gain. A beta-helper current
mirror sets the collector current from the chip's bias reference, about 20
times the reference current. Q1 has sixteen emitters against Qref's one,
and a 40 ohm rsil under Qref's emitter lifts the ratio, whose lift the
rsil's temperature coefficient holds within about 1.5% from -40 to 85 C.
sg13_hv switches clamp both bases and open the reference input when the
macro is disabled. A low-power mode (lp high) halves the collector current
for a receiver that listens at reduced gain (section 14).

The input is matched by a DC block (Cin), a shunt coil (Lp) whose cold end
is shorted by a 2 pF cap_cmim (Cb1), and a series coil (Ls). The output is
matched by a shunt coil to the supply (Lo), de-Q'd by an rppd (Ro) across
it, and a series DC block (Cout). Lp and Lo are shorted stubs of the
interconnect's line, and Ls is a short length of it. A 5 ohm rppd (Rser) in series with Q2's
collector keeps the real part seen back into the cascode at several ohms up
to 200 GHz. rppd and cap_cmim dampers on the cold end
of Lp and on the local supply keep the macro stable at low frequencies. The
signal path is shown below.

::

   RFIN ─pad─line─┤Cin├─A─Ls─line─ b1 ┐                 ┌ c2 ─Rser─line─ C ─┤Cout├─line─pad─ RFOUT
                       │              │    lna_core     │                │
                       Lp             │  Q1 CE, Q2 CB   │             Lo ║ Ro
                       │              │  Cb2, Vb2 div.  │                │
           mirror ─── B ═Cb1          │  mirror, helper │               VDD ═Cdd ─ damper
                       └ damper       │  EN switches    │
                                      └ e1, gb2 ─ straps ─ ground plane

Every interconnect is a slow-wave coplanar waveguide with floating shield
strips, and the coplanar ground plane is the circuit's ground (vss). Each
line and coil is simulated as a twelve-section RLGC ladder at its own
length, with the Z0 and eeff that a field solver gives for the drawn
cross-section (section 13) and a Q of 10 at 30 GHz, its loss taken from
alpha = R/(2 Z0) as in the Low-Loss Single and Differential Semi-Coaxial
Interconnects in Standard CMOS Process paper (Section III-A, Eq. (1),
Fig. 4). The pads carry their capacitance and the
device terminals their series access inductance, as in the de-embedded
transistor test structure of the 65-nm CMOS millimeter-wave design paper
(Section III-B, Fig. 14). Lines and pads are in every testbench.

The core, lna_core, holds the cascode, the mirror with the low-power
mode's second reference, the Vb2 divider and the enable switches. It is drawn in Magic from the kit's device generators, and
the testbenches simulate its extracted netlist (capacitance only). Magic extracts
no inductance, so the straps inside the core are modelled outside it in
ip/stage.spice, sized from the drawn lengths at 0.47 pH/um.

Every other kit device sits in one of three drawn leaf blocks, listed below.
The testbenches simulate their extracted netlists, and each leaf's straps
and cap_cmim plates stand outside it as R and L in the level above, sized
from the drawn lengths in the same way. The coils and lines stay lumped
models.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - Leaf
     - Ports
     - Devices
   * - lna_input
     - ti, na, nb, vss
     - Cin; Cb1 and Cdb, each two 25.8 um cap_cmim plates; Rdb
   * - lna_output
     - c2, c2r, no, vdd, to, vss
     - Rser, Ro, Cout
   * - lna_decap
     - vdd, vss
     - Cdd, two 25.8 um plates; Rdd; Cddp, six 29.77 um plates

The netlist is split into four blocks, each its own subcircuit: match_in
(pad to the line before b1's access, with lna_input), stage (the terminal
access, the straps and lna_core, up to the strapped c2), match_out
(lna_output, c2's access, line, Lo, line and pad) and supply (the supply
line and lna_decap). ip/beglna.spice connects them.

2 Ports
=======

The subcircuit beglna in ip/beglna.spice has the following ports, in this
order.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input from a 50 ohm source, DC blocked on chip
   * - rfout
     - output
     - RF output into a 50 ohm load, DC blocked on chip
   * - vdd
     - supply
     - 2.0 V to 2.4 V
   * - vss
     - ground
     - coplanar ground plane, circuit reference and substrate
   * - iref
     - input
     - bias reference, 285 uA sourced into the pin (section 9)
   * - en
     - input
     - enable, active high, CMOS levels referred to VDD, gate load only
   * - lp
     - input
     - low-power mode, active high, CMOS levels referred to VDD, gate load
       only (section 14)

3 Operating conditions
======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, vdd
     - 2.0
     - 2.2
     - 2.4
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 300
     -
     - uA
   * - Voltage across the reference source (VDD minus the iref pin)
     - 0.15
     -
     -
     - V
   * - Source and load impedance
     -
     - 50
     -
     - ohm

Every figure in this datasheet was simulated at the four corners below,
which span the process, supply and temperature ranges. The resistor,
capacitor and HBT corners follow the process corner.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 12 14

   * - Corner
     - MOS process
     - Resistor, capacitor, HBT
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 2.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 2.0 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 2.0 V
     - -40 C
   * - fast_cold
     - ff
     - bcs
     - 2.4 V
     - -40 C

Rows marked 2.4 V, 2.0 V or 85 C are run at each corner with that supply or
temperature in place of the corner's own. The mismatch rows take 20 fixed
seeds.

4 Electrical characteristics
============================

The table below gives the rows of the specification and the project's own
rows, with the typical (tt) figure, the worst figure over the corners
and mismatch samples, and where the worst was found. The figures come from
``signoff run signoff/beglna.toml`` on the circuit of this version, with
lna_core simulated from its extracted layout. This run is called the
sign-off run below. Its verdict is OPEN: every row of the specification and
every other project row was met, and two rows of the low-power mode were
missed and stand in the pending list (section 14). The rows model_gain,
model_s21 and lp_model_gain come from the model (section 10), which takes
its parameters from block runs on the extracted core at the same corner.
Rows marked lp high are run with lp high, every other row with lp low.

.. include:: characteristics.rst

Two stretch rows are set at the typical corner and gate nothing: a noise
figure of 4 dB and an input IP3 of -8 dBm. The IP3 comes from a two-tone
transient at 29.9 and 30.1 GHz with a coherent FFT.

5 Power-down and wake-up
========================

EN high enables the macro. With EN low, sg13_hv NMOS switches clamp Q1's
bias node, Vb2 and the beta helper's base and collector to vss, and sg13_hv
PMOS switches open the reference input, the top of the Vb2 divider and the
helper's collector feed. No resistive path from vdd remains, so the
disabled supply current is MOS and junction leakage. In the sign-off run it
is at most 1.3 nA at 85 C (fast_cold, extracted).

The switches act in a fixed order. When EN rises, Vb2 comes up first and
an rppd and cap_cmim delay holds Q1's bias release until it has. When EN
falls, Q1's bias node is clamped before Vb2. Q2 therefore carries no
current while its emitter is near vss, and the largest Vce of Q1, Q2 and
the helper on either edge stays at or below 1.3 V at 2.4 V (the vce_peak
row).

Wake-up is the time from EN crossing VDD/2 to the last moment at which Q2's
collector current leaves 1% of its final value, the mean of the 10 ns before
EN falls. The testbench drives EN through 1 kohm with 100 ps edges, rising
at 5 ns and falling at 205 ns. In the sign-off run the macro wakes in
49.8 ns at tt and 69.1 ns at slow_hot, the slowest corner (extracted). The
figure below shows Q2's collector current and EN at the four corners from
the same run.

.. image:: plot_wake.png
   :alt: Q2 collector current and EN against time at the four corners

The macro contains no synthesised logic. The only supply is 2.0 V to 2.4 V
and the kit's standard cells are 1.2 V parts, so the enable path is an
sg13_hv inverter chain inside lna_core. The OpenROAD flow, an Icarus reset
test of logic and a logic fault therefore have nothing to act on.

6 Stability
===========

Stability is held by Rollett K with the magnitude of the S-matrix
determinant, and by the Edwards-Sinsky mu, from 0.1 to 60 GHz for the
specification's rows and up to 200 GHz for the project's own. mu is printed
beside K because K is numerically fragile where S12 is small. In the
sign-off run K stays at 2.94 or more up to 200 GHz at all four corners
(fast_cold the lowest, extracted). mu comes closest to 1 at the lowest
frequencies, 1.000003 at 0.1 GHz and fast_cold, where the DC blocks make
the macro nearly a pure reflection at both ports. Above 1 GHz its minimum
(mu_min_1g, printed by both S-parameter testbenches) is 1.0008, at
fast_cold, still close to 1 because mu is climbing out of the DC blocks'
region there. A single run of sparam_wide at fast_cold up to 450 GHz,
outside the rows, kept K at 2.94 or more and mu above 200 GHz at 1.014 or
more (extracted core, the ladders past their 200 GHz sizing). The figure
below shows both from 0.1 to 200 GHz.

.. image:: plot_stability.png
   :alt: Rollett K and Edwards-Sinsky mu from 0.1 to 200 GHz at the four corners

The macro is stable with either port open or shorted. The terminate
testbench runs four copies, each with one port open or shorted, kicks each
with a zero-area doublet after the bias has settled, and takes the largest
ringing of the supply-pin current, Q1's emitter current and Q2's collector
current. The beta-helper loop is shown stable by a 10% step of the
reference current. Both rows are in section 4.

The cascode's own margin is held by the c2_margin row. The c2_port
testbench replaces the output match by a 50 ohm port and reads the
resistance looking back into Q2's collector from 40 to 200 GHz. Without
Rser it was 1.24 ohm at fast_cold, set by the extracted capacitance on c1
and c2. With Rser it is 4.18 ohm at fast_cold and 5.1 to 5.9 ohm at the
other corners in the sign-off run (extracted core and leaves). The
sweep stops at 200 GHz, for which the ladders' sections are sized, and the
wiring to Rser outside the core is not estimated.

7 Noise
=======

The noise figure is taken from .noise with a noiseless 50 ohm source and
load, to which the source's 4kT0R at 290 K is added. The row is read at
30 GHz, and the testbench sweeps 26 to 34 GHz. In the sign-off run the noise
figure at 30 GHz is 3.24 dB at tt and 4.33 dB at slow_hot, the worst corner
(extracted). It rises towards the low end of the band, to 5.28 dB at 26 GHz
at slow_hot. The figure below shows the sweep at the four corners.

.. image:: plot_noise.png
   :alt: Noise figure from 26 to 34 GHz at the four corners

8 S-parameters
==============

S-parameters are simulated from 0.1 to 60 GHz with 50 ohm ports. In the
sign-off run S21 at 30 GHz is 14.5 dB at tt and 11.7 dB at slow_hot, the
worst corner, and S11 and S22 hold under -8 dB from 28 to 32 GHz at all
four corners and over the 20 mismatch seeds (extracted). The figure below shows
the four corners.

.. image:: plot_sparam.png
   :alt: S21, S11 and S22 from 0.1 to 60 GHz at the four corners

The extraction merges Q2's eight drawn instances into two devices, which
changes its substrate capacitance and mismatch draws. ``make asdrawn`` holds
the S-parameter rows to a copy of the extracted netlist with Q2 split back
as drawn, and runs in ``make test`` with the leaves extracted. Over the 20
seeds it reads S21 of 11.54 dB at slow_hot (sample 9), S22 of -8.36 dB at
slow_cold and S11 of -9.89 dB at slow_hot (``make asdrawn`` on this version),
against 11.61, -8.56 and -9.62 dB in the sign-off run.

9 Bias reference and supply
===========================

The reference must be 285 uA sourced into iref by a generator on the same
supply, such as the chip's bias generator. Such a generator cannot drive the
pin above VDD. A source that stays on while EN is low and can drive the pin
more than a diode drop above VDD would push its current through the off
reference switch and its well. The generator needs at least 0.15 V across
it. The testbenches use a 1:1 sg13_hv PMOS mirror on the supply, which holds
285 uA within 7% down to 0.15 V, and leave it running while EN is low. In
the sign-off run the pin stays 0.254 V below VDD at 2.0 V and slow_cold, the
least (extracted).

The macro carries its own supply decoupling. A 100 um line of the
interconnect's cross-section runs from the supply pad to a 2 pF cap_cmim,
damped by 14 ohm in series with 8 pF against the package inductance. Every testbench feeds vdd through 1 nH and
0.5 ohm of package, and the figures in this datasheet hold for that feed.
No other package was simulated.

The on-chip decoupling of the supply and of the bias node is listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Element
     - Value
     - Purpose
   * - Xtvdd
     - S-CPW, 100 um, 45 ohm
     - supply feed from the pad
   * - Cdd
     - cap_cmim, 2 pF
     - local decoupling at the output coil's supply end
   * - Rdd, Cddp
     - rppd, 14 ohm (14 x 0.5 um), and cap_cmim, 8 pF
     - damper against the package's 1 nH
   * - Cb1, Rdb, Cdb
     - 2 pF, and 10 ohm (20 x 0.5 um) with 2 pF
     - RF short at Lp's cold end and its damper near 9 GHz

10 Model
========

model/beglna.sv is a timed real-number SystemVerilog model of the macro for
Icarus Verilog (``iverilog -g2012``). It carries the gain at 30 GHz, the
noise figure, the enable timing and the disabled current of one corner, in
both modes. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Type
     - Description
   * - rfin
     - real, input
     - incident voltage wave at RFIN from a 50 ohm source, V
   * - rfout
     - real, output
     - voltage across the 50 ohm load at RFOUT, V
   * - en
     - logic, input
     - enable, active high
   * - lp
     - logic, input
     - low-power mode, active high
   * - vdd
     - real, input
     - supply, V, valid from 1.98 to 2.42 V
   * - idd
     - real, output
     - supply-pin current, A

The model reads its parameters from a file of ``name = value`` lines given
by ``+params=FILE``, and stops on a missing, unknown or unparsed line. The
command testbench ``model`` writes that file at each corner from block runs
on the extracted core: the ABCD matrices of match_in and match_out and the
Y matrix of the biased stage at 30 GHz, the input IP3 voltage at the stage
input from a cubic fit of its DC transfer, the noise figure from .noise of
the macro, and the wake-up, turn-off and supply currents from a transient of
the stage with its matches. The model's gain is the transducer gain of the
three blocks in cascade between 50 ohm terminations, so it never reads the
macro's S21 that it is compared with. Noise is added at the input as seeded
Gaussian samples of density (F - 1) k T0 Z0 (``+noise=1``, ``+seed=N``).
After EN rises, the current and the gain rise exponentially and reach 1% of
final at the wake-up time, and after EN falls they decay within the turn-off
time. An unknown EN or a supply out of range drives NaN on rfout and idd,
because real ports carry no X.

The parameter file holds both modes. The stage's Y matrix, its input IP3,
the noise figure, the wake-up and turn-off times and the enabled current are
taken a second time with lp high, and the settling after lp rises and falls
comes from the lp_switch testbench. When lp changes while the macro is
enabled, the gain and the current move exponentially to the new mode's
values and reach 1% of them at the measured switching times. The noise
figure and IP3 change at the edge. An unknown lp drives NaN, as an unknown
EN does.

The table below compares the model with the transistors in the sign-off run
(model from block runs on the extracted core and leaves, macro S21 from an
.sp run on the extracted core and leaves).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - S21 of the macro, transistors (dB)
     - 14.92
     - 12.22
     - 15.51
     - 17.57
   * - Gain of the model (dB)
     - 14.88
     - 12.21
     - 15.50
     - 17.49
   * - Difference (dB)
     - 0.039
     - 0.011
     - 0.017
     - 0.078
   * - Noise figure of the model (dB)
     - 2.88
     - 3.96
     - 2.30
     - 1.89
   * - Wake-up of the model (ns)
     - 49.8
     - 69.1
     - 61.4
     - 48.9
   * - Supply current enabled, model (mA)
     - 6.63
     - 6.55
     - 6.30
     - 6.68
   * - Input IP3 of the model (dBm)
     - 9.35
     - 10.59
     - -1.35
     - 0.17
   * - S21 with lp high, transistors (dB)
     - 10.74
     - 7.71
     - 12.05
     - 13.95
   * - Gain of the model with lp high (dB)
     - 10.69
     - 7.70
     - 12.03
     - 13.87
   * - Difference with lp high (dB)
     - 0.045
     - 0.020
     - 0.024
     - 0.082
   * - Noise figure of the model with lp high (dB)
     - 3.33
     - 4.64
     - 2.61
     - 2.14
   * - Supply current with lp high, model (mA)
     - 3.14
     - 3.07
     - 2.97
     - 3.22

The model's disabled current is taken at each corner's own temperature and
is below 0.2 nA at all four. The specification's disabled-current row is
held at 85 C on the transistors (section 5).

Records too long for CI use the model. ``make linearity`` runs the model on
the tt parameters of the extracted core and writes runs/model_linearity.txt.
That record was made on the version before the gain margin (input 1 dB
compression point of -10.05 dBm, input IP3 of -0.41 dBm, model) and was not
rerun on this one. On this version the model's IP3 parameter from the
stage's DC cubic reads 9.35 dBm at tt, against -1.58 dBm from the two-tone
transient on the transistors (stretch row iip3, extracted). The model's IP3
is held to no row, and its figures should not be used for linearity until
the cubic is taken from a transient of the stage.

A self-checking testbench, model/tb_beglna.sv, runs in ``make test``. It
exercises enable and disable and the supply at 2.0 and 2.4 V, toggles lp
while enabled and while disabled, checks the gain of each mode, the
wake-up, turn-off and switching times and the disabled current against the
parameter file it is given, and fails on any unknown or NaN output. A planted fault, Lo's
length with two digits swapped (219 um for 291 um), moves the output
match's block parameters under the model_s21 row: it takes the model's gain
at slow_hot from 12.21 to 10.40 dB (``signoff sim signoff/beglna.toml model
--corner slow_hot`` on a patched copy, extracted core and leaves).

11 Layout
=========

lna_core is drawn by layout/lna_core.tcl and measures 477 x 63 um, 30,073 um2
by the area figure of ``signoff run signoff/lna_core.toml`` on the same
commit. That run passes DRC with zero errors and LVS with a match. The cascode is at the left. Its
bottom row holds Q1's eight instances with Qref in the middle, each Q2
instance sits straight above its Q1, with Qref2 above Qref between the two
Q2 groups, and the two halves of Cb2 are on top.
Every other device follows to the right in one bias row, with its cap_cmim
over it.

.. image:: lna_core_layout.png
   :alt: lna_core as drawn

The core's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 40

   * - Pin
     - Layer
     - Place
     - Connects in beglna to
   * - b1
     - Metal1
     - bottom edge, centre of the cascode
     - Q1 bases, from Ls through the b1 straps
   * - e1
     - Metal3
     - bottom edge, under the Q1 row
     - the ground plane through the e1 straps
   * - c2
     - Metal3
     - top edge, centre of the cascode
     - Rser, then Lo, Ro and Cout, through the c2 straps
   * - gb2
     - Metal1
     - bar between the two Cb2 halves
     - the ground plane through the gb2 straps
   * - bias
     - Metal4
     - right edge
     - Q1 bias node at Lp's cold end (Cb1)
   * - vdd
     - Metal4
     - right edge
     - local supply after the supply line
   * - vss
     - Metal4
     - right edge
     - ground plane
   * - iref
     - Metal4
     - right edge
     - iref port
   * - en
     - Metal4
     - right edge
     - en port
   * - lp
     - Metal4
     - right edge
     - lp port

The whole macro, beglna_macro, is assembled by layout/beglna.tcl from the
drawn core, the three leaves of section 1 and the pads, with every line and
coil drawn in the cross-section of section 13 at the length of its ladder
(the script prints each length, and a test holds them equal). RFIN and RFOUT
are ground-signal-ground pads at 100 um pitch, and VDD, IREF, EN and LP have
pads of their own, each 60 um square. Every ground is one slotted coplanar
plane on TopMetal2, stitched to TopMetal1. The outline is 1049.0 x 485.6 um
(0.509 mm2) from the LEF abstract, build/beglna.lef, which ``make`` writes
with build/gds/beglna.gds. ``signoff run signoff/beglna_macro.toml``
compares the macro's connectivity by LVS against a netlist in which each
line, coil and pad is a wire, and its one row is the supply current of the
extracted macro at tt with EN high.

.. image:: beglna_layout.png
   :alt: beglna_macro as drawn

The pins of the abstract are listed below, each on TopMetal2, with the
centre of its pad from the outline's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 12 18 35 35

   * - Pin
     - Layer
     - Centre (um)
     - Pad
   * - rfin
     - TopMetal2
     - 487.2, 40.0
     - signal of the lower ground-signal-ground pad
   * - rfout
     - TopMetal2
     - 487.2, 445.6
     - signal of the upper ground-signal-ground pad
   * - vdd
     - TopMetal2
     - 40.0, 352.0
     - left edge
   * - iref
     - TopMetal2
     - 1009.0, 306.5
     - right edge
   * - en
     - TopMetal2
     - 1009.0, 406.5
     - right edge
   * - lp
     - TopMetal2
     - 1009.0, 206.5
     - right edge
   * - vss
     - TopMetal2
     - the ground plane; the pin is its lower-left plate
     - ground pads beside rfin and rfout

Fill is left to the chip. Every plate over 35 um carries slits to the kit's
slit rule, and ``make density`` in ``make test`` runs the kit's density deck
on build/gds/beglna.gds and fails on any Slt.i error. The same deck reports
the fill rules AFil.g, GFil.g, M1.j to M5.j and TM1.c, which the chip's fill
must meet. The sign-off's own DRC runs the slit rule only with those fill
rules, so its density item stands as a tool row in signoff/pending.

12 Gain and noise budget
========================

The table below breaks the macro's gain and noise figure at 30 GHz down by
block at each corner, beside the typical budget that the design started
from. Its figures come from the model testbench on the extracted core in the
run that the table's title names, and the losses of the two matches from
their own block testbenches.

.. include:: budget.rst

13 Lines and coils
==================

Every line and coil is one slow-wave coplanar waveguide: a 16 um TopMetal2
signal in 16 um gaps between 26 um TopMetal2 grounds, over floating
TopMetal1 strips 1.64 um wide at 3.28 um pitch, which reach 12 um under each
ground. TopMetal1 rails under the outer part of each ground are stitched to
it by TopVia2. No plate is wider than 26 um, and the kit's DRC of every
solved structure is clean apart from the fill rules, which are left to the
chip (runs/em_drc.txt).

The cross-section was solved by the field solver Palace at 50 and 400 um
with surface-impedance conductors (``make em``, runs/em.txt). Its
propagation constant comes from the trace of T(long) T(short)^-1, free of
the ports, and its figures are listed below. The specification's Q of 10 at
30 GHz is used in every testbench and sign-off row, and the solver's Q is
given beside it. The solver's documentation says that this conductor model
reads the Q of top-metal coils 18 to 30% high. Between refined mesh cells
of 2 and 3 um the Q at 30 GHz moved by 1.45%.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Frequency
     - Z0
     - eeff
     - Q, solver
     - Q, ladders
     - Port check, abs(A - D)
   * - 10 GHz
     - 45.89 ohm
     - 9.08
     - 8.4
     - 3.3
     - 0.008
   * - 20 GHz
     - 45.38 ohm
     - 8.87
     - 11.8
     - 6.5
     - 0.024
   * - 30 GHz
     - 45.03 ohm
     - 8.76
     - 13.8
     - 9.5
     - 0.049
   * - 40 GHz
     - 44.73 ohm
     - 8.70
     - 15.2
     - 12.2
     - 0.080
   * - 60 GHz
     - 44.05 ohm
     - 8.68
     - 16.4
     - 16.7
     - 0.153

Both Q columns count all the line's loss, beta/(2 alpha): the solver's its
substrate's, the ladders' their oxide's (tan delta of 0.005 at 30 GHz,
rising with frequency). The ladders take the 30 GHz figures, Z0 of
45.03 ohm and eeff of 8.762, and a resistance that is constant in
frequency, set by the specification's Q of 10 at 30 GHz (omega L'/R'), so
their conductor Q rises in proportion to frequency. Each ladder has twelve sections, under 47 um each
for any line up to 564 um, so that a stub's open and short resonances below
200 GHz are followed.

The coils were solved as drawn, Lp and Lo as stubs shorted at their far
ends and Ls as a two-port line. The test structure's port transition adds
11.7 pH at 30 GHz, found from the 50 um line, and is taken off below. The
coils' ladders are held at a Q of 10 at their input.

.. list-table::
   :header-rows: 1
   :widths: 12 12 24 26 26

   * - Coil
     - Length
     - Ladder, 30 GHz
     - Solver, 30 GHz
     - Solver, port transition taken off
   * - Lp
     - 306 um
     - 152.7 pH, Q 10
     - 168.6 pH, Q 12.0
     - 156.9 pH, Q 11.2
   * - Lo
     - 291 um
     - 143.5 pH, Q 10
     - 159.3 pH, Q 12.1
     - 147.6 pH
   * - Ls
     - 43.5 um
     - 19.3 pH, Q 10
     - 42.3 pH, Q 12.1
     - 18.9 pH

The stubs as solved read about 4 pH more than their ladders, which is the
drawn short at the far end. runs/em.txt also lists each coil's impedance
beside its ladder's at 68, 135 and 200 GHz. At 291 um Lo opens near 87 GHz,
and at 68 GHz it reads 20.5 + j137 ohm solved against 14.1 + j125 ohm for
its ladder, and at 135 GHz 3.6 - j26.9 ohm against 4.0 - j37.6 ohm.

``make em-rows`` ran the sparam, noise and wake testbenches at tt and
slow_hot on the extracted core with every line at the solver's Q of 13.84
and the coils at their solver Q with the port transition taken off (11.20
for Lp, 11.22 for Lo), runs/em_rows.txt, on the extracted core and leaves.
Every row held but the low-power mode's S21 at slow_hot at the Q of 10
(7.71 dB, listed), which reads 8.07 dB at the solver's Q. The table below
sets the main figures beside those of the same testbenches at the Q of 10.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, Q of 10
     - tt, solver Q
     - slow_hot, Q of 10
     - slow_hot, solver Q
   * - S21 at 30 GHz
     - 14.92 dB
     - 15.22 dB
     - 12.22 dB
     - 12.56 dB
   * - S11, 28 to 32 GHz
     - -11.4 dB
     - -11.3 dB
     - -10.0 dB
     - -9.9 dB
   * - S22, 28 to 32 GHz
     - -12.4 dB
     - -12.1 dB
     - -10.4 dB
     - -10.3 dB
   * - Noise figure at 30 GHz
     - 2.89 dB
     - 2.77 dB
     - 3.94 dB
     - 3.79 dB
   * - Wake-up
     - 49.8 ns
     - 49.8 ns
     - 69.1 ns
     - 69.0 ns

14 Low-power mode
=================

With lp high the collector current is halved, for a receiver that listens
at reduced gain. A second reference, Qref2 (one npn13G2 emitter, drawn
above Qref between the Q1 halves), joins the mirror through a 10 um
sg13_hv NMOS in its base feed, with its own base resistor equal to Rbref.
The mirror then runs 16:2 from Qref2, which carries a little over half of
IREF while Qref's share is held down by its emitter rsil.
The switch carries only Qref2's base current, so its drop (0.4 mV at
slow_hot) is about a fifth of the base resistor's. A weak sg13_hv clamp holds
Qref2's base at vss while lp is low, and a two-inverter buffer releases the
clamp one stage before the switch closes. The RF path, the match and Vb2
are the same in both modes, and every row of the specification is held with
lp low. lp may change while the macro is enabled or disabled. With EN low
the mode changes nothing, and the disabled current is the same in both
modes.

The table below gives the mode's rows from the sign-off run (extracted).
Power is held at tt, once nominal and once over the 20 mismatch seeds. The
switching time is the larger of the settling after lp rises and after it
falls, in a transient that toggles lp while the macro is enabled.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Row, lp high
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Supply power (mW)
     - at most 7
     - 6.91
     -
     -
     -
   * - Supply power, worst of 20 seeds (mW)
     - at most 7
     - 8.02 (missed)
     -
     -
     -
   * - S21 at 30 GHz (dB)
     - at least 8
     - 10.74
     - 7.71 (missed)
     - 12.05
     - 13.95
   * - S11, 28 to 32 GHz (dB)
     - at most -8
     - -10.94
     - -10.41
     - -9.82
     - -12.05
   * - S22, 28 to 32 GHz (dB)
     - at most -8
     - -11.14
     - -10.99
     - -10.48
     - -8.44
   * - Noise figure at 30 GHz (dB)
     - at most 6
     - 3.35
     - 4.66
     - 2.62
     - 2.18
   * - Rollett K, 0.1 to 200 GHz
     - at least 1
     - 5.14
     - 7.01
     - 4.46
     - 3.73
   * - Switching time, lp toggled while enabled (ns)
     - at most 100
     - 16.5
     - 14.2
     - 17.1
     - 19.2
   * - Wake-up from EN (ns)
     - at most 100
     - 50.9
     - 68.5
     - 62.5
     - 37.8
   * - Largest Vce at 2.4 V, operating point (V)
     - at most 1.3
     - 1.242
     - 1.249
     - 1.238
     - 1.232
   * - Largest Vce at 2.4 V, enable edges (V)
     - at most 1.3
     - 1.263
     - 1.285
     - 1.242
     - 1.244

Edwards-Sinsky mu stays at 1 or more up to 200 GHz at every corner, the
disabled current at 85 C is at most 1.3 nA, the reference pin keeps at
least 0.277 V below VDD at 2.0 V, and the reference step overshoots by
under 0.02% (sign-off run, extracted). The model's gain with lp high agrees
with the transistors within 0.082 dB (section 10). A planted fault, Qref2's
clamp driven from lpon in place of lpoff, leaves Qref2 off with lp high and
takes the mode's power to about 12 mW, which fails lp_power.

Two rows are missed and stand in the pending list. Over the mismatch seeds
the mode draws up to 8.02 mW (sample 6). With lp high Q1 follows Qref2's
single emitter, whose area the kit draws with a 10% sigma, and about 0.7 mA
of the reference, divider and helper currents does not scale with the mode.
At slow_hot S21 is 7.71 dB (7.58 dB with Q2 as drawn), and more current
would fail the power row at tt. The attempts, and the analysis, are
recorded in the project's notes on the mode's power and gain
(doc/notes/lp-power-gain.rst) and on the gain margin
(doc/notes/gain-margin.rst).

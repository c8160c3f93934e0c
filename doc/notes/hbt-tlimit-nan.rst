.. ------------------------------------------------------------------------------
.. hbt-tlimit-nan.rst   thermal NaN at the start of every operating point
.. ------------------------------------------------------------------------------

The HBT temperature limiter receives NaN before each operating point
=====================================================================

Every ngspice run of the macro, on the schematic and on the extracted core,
prints "The temperature limiting function received NaN" once, before its
first operating point converges. The bias bench shows it in all 16 runs of
``signoff sim signoff/beglna.toml bias --corner tt,slow_hot,fast_cold,slow_cold
--samples 0 -j 2`` (extracted core) and at tt on the schematic. A single
npn13G2 biased from ideal sources does not print it.

The message comes from the self-heating step limiter of ngspice's VBIC
model (level 9, which npn13G2 uses with selft=1), the one place in the load
that tests the thermal node for NaN. It prints once per process, sets that
step to zero and names no instance. In every run the direct Newton solution
then fails and dynamic gmin stepping converges.

Cause
-----

No single HBT is the source. The run was bisected on copies of the deck that
signoff writes, with selft=0 on every npn13G2 but one. Each of the 22 in the
core reads NaN on its thermal node when it alone is self-heated, and the
bench's fT probe (XQft, on ideal sources) never does. The NaN is in the
solution vector over the whole core before any thermal node takes it up.

It enters through the MOSFETs. ngspice starts an operating point with each
npn13G2 at its critical junction voltage, where it draws tens of milliamperes,
and each PSP device (sg13_hv_pmos, sg13_hv_nmos) at the previous solution,
all zero at the start, so every MOSFET is off. An off sg13_hv_pmos of MPr's
size conducts 1.4e-10 S, MPh 1.4e-11 S and a clamp NMOS 3e-12 S, so the
first iterate puts nodes that only such devices feed at voltages of the order
of their current over those conductances, 1e5 V and more. Two of them are the reference pin, fed from the bias generator's
mirror through MPr, and the helper's collector hc behind MPh and the clamps
MNc5 and MNc6. At such a voltage the kit's PSP model returns NaN (an
sg13_hv_pmos with its source forced to 1e3 V gives 1.95e5 A, at 1e5 V it
gives NaN), and the next solve carries the NaN to the HBTs.

A deck of three devices shows the same. A 300 uA ideal source into an
sg13_hv_pmos with its gate at 0 V and its well on its source, whose drain
feeds the collector of an npn13G2, prints the message. With a level 1 MOSFET,
which limits its own voltage steps, in place of the PMOS, or with a resistor
in place of the current source, it does not, and the direct Newton solution
converges. Without self-heating anywhere (selft=0 on all 22 and the probe) the
macro's direct Newton solution still fails and gmin stepping converges, only
silently.

Comparison
----------

doc/hbt_tlimit.py reruns each bias deck twice with ngspice, once as signoff
wrote it and once from a .nodeset of every circuit node at that solution. From
the nodeset the Newton solution converges directly without the message in 14
of the 16 runs. It compares the bench's figures and the operating point
(collector current of Q1, reference current, vb2, Vbe and Vce of Q1, Vce of
Q2, Vce of Qref and Qh, mirror ratio, headroom of the reference pin and fT),
each printed to six digits.

The table gives the largest relative difference over those figures for each
run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Corner
     - lp low, 2.4 V
     - lp low, 2.0 V
     - lp high, 2.4 V / 2.0 V
   * - tt
     - not compared
     - not compared
     - 1.2e-6 / 0
   * - slow_hot
     - 0
     - 6.9e-6
     - 1.0e-6 / 0
   * - fast_cold
     - 3.5e-6
     - 3.6e-6
     - 5.2e-6 / 0
   * - slow_cold
     - 0
     - 5.0e-6
     - 0 / 0

Every difference is in fT, one count in its sixth digit; the currents and
voltages agree to all six digits. The schematic at tt gives the same picture
(lp high identical at both supplies, lp low not compared). At tt with lp low
the run from the nodeset still falls back to gmin stepping and prints the
message, and no other path tried (gmin stepping or source stepping alone,
other pivot and tolerance settings) reached the operating point without it,
so those two runs have no comparison.

The message is harmless where it was compared. The operating point is the
one that Newton reaches from the solution itself, the figures match to the
digits printed, and no bench was changed. A mend would belong in
ip/lna_core.spice (a defined DC level on the reference pin and on hc at the
start of an operating point), which would change the macro for the sake of
the simulator's start and is not proposed.

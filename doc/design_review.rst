.. ------------------------------------------------------------------------------
.. design_review.rst   design review findings and their cover
.. ------------------------------------------------------------------------------

=====================
beglna design review
=====================

1 Method
========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the specification and the plan. Each finding below is a
concrete case worked through the plan by hand from the kit's model cards,
with no circuit simulation. A second reading of the plan added cases S1 to S3.
Severity is serious where a row of the specification would fail as planned,
and moderate where a device rating or a margin is broken.

2 Findings
==========

The table lists each failing case with its fix and the row or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 2 pF cascode base capacitor behind 15 pH resonates at 29 GHz, so
       Q2's base is inductive up to 60 GHz and the core's output conductance
       turns negative near 60 GHz (K of -0.4 at tt, -0.7 at fast_cold).
     - serious
     - A small Cb2 inside the core at Q2's base (0.35 pF after S1), and Ro,
       an rppd across the output coil Lo.
     - sparam k_min, delta_max and mu_min at every corner, fast_cold the
       worst; terminate at fast_cold
   * - R2
     - The cascode output is about 4 kohm with 37 fF, so the shunt-L,
       series-C output match has a Q near 3.3, and S22 reaches -6.5 dB at 28
       and 32 GHz.
     - serious
     - Ro lowers the Q of the output node.
     - sparam s22_max_db at every corner
   * - R3
     - fT falls by a quarter from tt to slow_hot and the passives' Q falls
       from 10 to 8.3 with the metal's temperature coefficient, so the gain
       falls about 3.5 dB, below 11 dB from the first planned 13 dB at tt.
     - serious
     - 300 uA an emitter on 16 emitters (4.8 mA), and a typical S21 target
       of at least 14.5 dB with lines and Ro in.
     - sparam s21_db and amplify gain_db at slow_hot; bias ft_ghz at every
       corner
   * - R4
     - 1% of collector current is 0.3 mV of Vbe, so the clamped bias node
       must settle over 8 time constants, about 120 ns at the planned 15 ns.
     - serious
     - The bias node's time constant is held at 8 ns or less at slow_cold,
       and R1 Cb2 is bounded directly.
     - wake wake_ns at every corner, slow_cold the worst
   * - R5
     - On the enable edges Q2 can carry milliamperes at a Vce up to 2.2 V,
       over the 1.3 V limit and the model's 1.6 V rating.
     - moderate
     - Vb2 rises before Q1 conducts and Q1's bias node falls before Vb2.
       Inverter order alone gave no margin (vce_peak of 2.19 V at tt), so
       two rppd and cap_cmim delays now hold the bias release 13 to 21 ns
       after EN and the Vb2 clamp 5 to 7 ns after the bias clamp.
     - the project's row vce_peak from wake, at 2.4 V at every corner
   * - R6
     - One Qref against two Q1 instances has a ratio sigma of about 12%, so
       a 7 mA design draws 20.7 mW in its worst of 20 samples.
     - moderate
     - Nominal collector current at most 5.5 mA.
     - power_mismatch and s21_mismatch over 20 seeds
   * - R7
     - In a plain beta-helper mirror Qref runs at 2 Vbe (1.72 V), over the
       model's 1.6 V rating, and hotter than Q1.
     - moderate
     - Rc from the helper's base to Qref's collector puts Vce(Qref) near
       Vce1.
     - bias vce_ref and mirror_ratio at every corner
   * - R8
     - With the reference switch open the helper's base floats, and its beta
       of about 1200 at 85 C multiplies any leakage into it.
     - moderate
     - MNc3 clamps the helper's base when disabled.
     - off idd_off_ua at 85 C at every corner
   * - S1
     - Q2's base capacitor and its ground return carry no inductance in any
       bench, and the extraction adds none. With 15 pH, 0.5 pF resonates at
       58 GHz, above which the common-base stage can show negative
       resistance, so K could pass on a macro that oscillates.
     - serious
     - Cb2's ground plate is brought out on its own core pin, gb2, and
       returned to VSS through 15 pH at Q = 10 in every bench. With it in,
       terminate found the case real (an oscillation at 91 and 123 GHz at
       fast_cold). Cb2 is now 0.35 pF and each Q2 base has 10 ohm of rsil,
       which keeps the resistance into c2 positive up to 200 GHz.
     - terminate ring_pct at every corner, fast_cold the worst; sparam k_min
       and mu_min at every corner
   * - S2
     - A supply-current figure cannot see an oscillation above 60 GHz,
       because the on-chip decoupling bypasses the package and gear at 1 ps
       damps an 80 GHz oscillation by about 1.6% a step.
     - serious
     - ring_pct is the largest ringing of the supply-pin current, Q1's
       emitter current and Q2's collector current of each copy. A zero-area
       doublet kicks every copy after the bias has settled, and the window
       after it runs at 0.125 ps.
     - terminate ring_pct at every corner
   * - S3
     - The reference pin needs two cold Vbe (about 1.80 V) plus the switch
       drop at 2.0 V and -40 C, above the 1.85 V that the port promises.
     - moderate
     - The budget is redone with cold Vbe. The helper is an Nx = 8 device
       at about 25 uA, 45 mV under the planned Vbe, and the 100 um reference
       switch drops about 30 mV. The pin keeps 0.29 V at slow_cold.
     - the project's row iref_headroom from bias, at 2.0 V at every corner

3 Review of the first circuit
=============================

The first circuit was reviewed after its schematic sign-off by a reviewer
who read its netlists, benches and notes and measured three cases (R9, R13,
R14) with the project's own decks at wider settings. The table lists each
case with its fix and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - K fell to -0.35 at 134 GHz and mu to 0.59 at 121 GHz at fast_cold,
       with K under 1 from 85 to 182 GHz, while every row stopped at 60 GHz.
     - serious
     - The cause was Cb2's 15 pH return. Cb2 is now two halves, one
       against each group of Q2 bases with its plate on a via stack, and
       the loop is modelled from the drawn lengths outside the core.
     - the project's rows k_wide and mu_wide (sparam_wide, 0.1 to 200 GHz)
       at every corner; the project's row c2_margin (c2_port
       r_c2_min_ohm, at least 3 ohm at every corner)
   * - R10
     - The Q2 base loop kept only 0.9 ohm into c2 at fast_cold, and the
       drawn strap of the loop would be extracted as nothing.
     - serious
     - The loop's strap and via stack stand in ip/stage.spice as the
       gb2 strap elements, sized from the layout script's strap table.
       On the extracted core the margin fell to 1.24 ohm, and a series
       rppd at c2 restores it (section 5).
     - the project's row c2_margin at every corner, c2_port at the
       crossings; terminate and k_wide at every corner
   * - R11
     - Straps in Q1's emitter and base were neither drawn nor extracted,
       about 0.2 dB of S21 for each pH of emitter.
     - serious
     - Each Q1 emitter runs straight down to e1. b1, e1 and c2 carry strap
       elements outside the core, sized from the drawn lengths.
     - sparam and noise at slow_hot on the extracted core
   * - R12
     - Probed inner nets (c1, cref) could be missing from a drawn core.
     - moderate
     - The layout script labels c1, cref and every other probed net (hc,
       hel, htop, dd1, dd2) on metal in the top cell.
     - bias and wake on the extracted core; the layout fault run
   * - R13
     - The beta helper sat at 1.50 to 1.60 V at 2.4 V, over BVceo, and
       charged the bias node at 2.1 V on the enable edge.
     - moderate
     - Qh's collector hangs from VDD through MPh and a 3 kohm rppd with
       0.6 pF, and is clamped with its base while disabled.
     - the project's row vce_hbt (bias, 2.4 V, every corner); Qh gated into
       vce_peak (wake)
   * - R14
     - Over 20 seeds at each corner S11 reached -7.70 dB (slow_hot) and
       S22 -7.85 dB (fast_cold).
     - serious
     - Each instance's area draw moved the match through its capacitance,
       so Q1 and Q2 are eight instances of Nx = 2 each, and the output
       match was centred again.
     - the project's rows s11_mismatch and s22_mismatch (20 seeds at each
       of the four corners)

4 Review of the changed plan
============================

The changed plan (the cascode split into eight instances, Cb2 in two
halves, the straps outside the core, the helper's collector feed and the
drawn core) was reviewed by a reviewer who was given only the specification
and that plan. Figures came from hand calculation on the kit's model cards
and from single-device runs, not from the design's own netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A reference source that stays on while EN is low, and can drive the
       pin above VDD + 0.7 V, pushes 300 uA through the off MPr and its
       well, so the supply pin reads -26 uA (single-device run at 2.4 V,
       85 C, pin at 3.08 V).
     - serious
     - None in the circuit. The reference comes from the chip's bias
       generator on the same supply, which cannot drive the pin above VDD,
       and the port table of the README now says so. The bench generator
       is such a mirror.
     - off idd_off_ua at 85 C at every corner, with the bench generator
       left running
   * - C2
     - With a 10 um MPr the reference pin would leave a generator on the
       2.0 V rail no headroom at slow_cold.
     - moderate
     - None needed. MPr is 100 um wide (ten fingers), and the pin keeps
       0.25 V to VDD at slow_cold and 2.0 V.
     - the project's row iref_headroom (bias, 2.0 V, every corner)
   * - C3
     - Cb2 with 2.35 pH resonates near 175 GHz, and a one-device slice
       turned negative near 324 GHz at fast_cold with the rsil outside the
       loop.
     - moderate
     - Each rsil lies inside its half's loop (Q2 bases, rsil, Cb2, gb2),
       where the same slice stayed positive to 1 THz. The c2_port sweep
       runs to 200 GHz, like k_wide. Nothing is claimed above 200 GHz.
     - c2_port and k_wide at fast_cold on the extracted core
   * - C4
     - The strap estimates fitted the two-instance row. The eight-instance
       row is 75 um long, so b1, c2 and the Cb2 loop grow to several pH.
     - moderate
     - Every strap is sized again from the drawn strap table, and the match
       is centred on the extracted core.
     - sparam, noise, sparam_wide and c2_port at every corner on the
       extracted core
   * - C5
     - Qref is still one Nx = 1 instance, so the mirror ratio keeps a 10%
       sigma and moves Q1's diffusion capacitance.
     - minor
     - Kept. The mismatch rows draw every device, Qref too.
     - s11_mismatch, s22_mismatch, s21_mismatch and power_mismatch

The reviewer also checked and found holding: Qh and Qref out of saturation
at slow_cold and slow_hot, Qh under 1.3 V at 2.4 V at every corner, the
thermal tail and the wake-up budget (about 50 ns by hand), the disabled
leakage apart from C1, power at tt, the odd mode between the two Q2 groups,
and the enable order of the new collector clamps.

5 Review of the output stabilisation and block partition
========================================================

The change put before this review adds a series rppd, Rser, between the
c2 straps and c2's access, outside the drawn core, with Lo and Ro re-tuned
around it, and splits the macro's netlist into match_in, stage and
match_out, whose two-ports at 30 GHz give the real-number model its gain. One
reviewer was given only the specification and the changed plan, and worked
the cases below by hand from the kit's model cards, the SG13G2 Process
Specification and the SG13G2 Layout Rules, with no simulation.

The series rppd Rser does what the change intends. Hand estimates from the
kit's rppd figures put it between 2.68 and 3.13 ohm from -40 to 85 C over the
bcs and wcs resistor corners. It barely moves with temperature because the
contact ends (-950 ppm/K) outweigh the body (+170 ppm/K), and its lowest value
is at bcs and 85 C, not cold. The resistance into c2 stays near 4 ohm at
fast_cold and at the crossing of fast transistors with slow passives. The
costs in gain, Vce, current density, self-heating and noise figure are
negligible, and the damping below 10 GHz and at 60 GHz is about unchanged. Two
faults must be fixed. First, Rser as sized (l = 0.4 um) is shorter than the
kit's minimum rppd length of 0.50 um, so it cannot be drawn, and every figure
in the changed plan belongs to a device that does not exist. Second, the
planted Lo fault does not name its digit swap, and one of the three possible
swaps (182 to 281 pH) costs only about 0.8 dB by hand. That leaves the model's
gain above 11 dB at slow_hot, so the model-gain row would not fail. The minor
findings concern figures that the plan does not show or cannot show. These
are the binding as-extracted S21 over seeds, S22 and the c2 margin at the
crossings, K and mu to 200 GHz after the change, and the bookkeeping of the
block partition (mismatch draws, the stage's bias feed and device merging in
the extraction).

The cases worked through the changed plan are listed in the table below.
Numbers marked (hand) are hand estimates from the plan's figures, the kit's
model cards, the SG13G2 Process Specification and the SG13G2 Layout Rules. All
other figures are the plan's own. A reference temperature of 27 C is assumed
for the resistor temperature coefficients.

.. list-table:: Cases worked through the output stabilisation and block partition
   :header-rows: 1
   :widths: 18 56 8 18

   * - Case
     - Finding
     - Severity
     - Run or row that shows it
   * - Rser at res bcs and wcs over -40 to 85 C
     - The body is 260 ohm/sq × 0.4/60 um = 1.73 ohm and the two ends are
       2 × 35 ohm um/60 um = 1.17 ohm, 2.90 ohm at typical and 27 C (hand).
       With 234 and 286 ohm/sq at bcs and wcs, TC1 of 170 ppm/K, TC2 of
       0.4 ppm/K² and an end coefficient of -950 ppm/K, Rser spans 2.68 ohm
       (bcs, 85 C) to 3.13 ohm (wcs, -40 C) (hand). At fast_cold (bcs, -40 C)
       it is 2.79 ohm, and 1.24 + 2.79 = 4.03 ohm agrees with the plan's
       4.12 ohm. At the crossing of fast transistors with wcs passives the sum
       is 1.16 + 3.13 = 4.29 ohm (hand). The margin stays a few ohms. The
       lowest Rser falls in the fast, hot, 2.0 V crossing, whose base
       resistance into c2 the plan does not give.
     - none
     - ``c2_port`` at fast_cold, at fast transistors with wcs passives, and
       at fast, hot, 2.0 V with bcs passives
   * - Contact-end resistance of Rser
     - The process specification (section 2.8) gives the rppd end resistance
       as a target only, and the model card holds it fixed across the res
       corners. The ends are 40% of Rser, and this part never moves in a
       corner run. Each 10% error in the end resistance moves Rser by
       0.12 ohm (hand). Even with the ends halved, fast_cold gives
       1.24 + 1.55 + 0.62 = 3.4 ohm (hand).
     - minor
     - No run can show it. It must be stated as a caveat next to the c2
       margin.
   * - Rser drawn length against the layout rules
     - SG13G2 Layout Rules, section 6.3, rule Rppd.e sets the minimum
       SalBlock length at 0.50 um, and Rser is drawn at l = 0.4 um. Because
       Rser sits outside the drawn core, no DRC run in the plan sees it. Two
       legal sizes are w = 60 um, l = 0.5 um at 3.33 ohm typical (3.07 to
       3.60 ohm over corners and temperature, 10.4 fF) and w = 75 um,
       l = 0.5 um at 2.67 ohm typical (2.46 to 2.88 ohm, 13.0 fF) (hand).
       Either one requires Lo to be checked again and the figure table in
       section 3 of the changed plan to be run again.
     - serious
     - DRC of a drawn Rser. The plan's section 3 table rerun at the legal
       size.
   * - Rser layout parasitics
     - Rser is a schematic element, so its 60 um wide heads and the fan-out
       from the c2 straps are neither extracted nor given an estimated wire
       load. Capacitance on the strap side acts like the extracted c2
       capacitance that took the margin from 3.97 to 1.24 ohm. Each
       100 um² of Metal1 over substrate adds 3.7 fF (37 aF/um², process
       specification section 2.17). Rser must be placed inside lna_core so
       that DRC, LVS and extraction cover it, or its wiring must be given an
       estimated load.
     - minor
     - DRC and LVS of lna_core with Rser inside. ``c2_port`` on the
       extracted netlist.
   * - DC current density and self-heating in Rser
     - 5 mA in 60 um is 0.083 mA/um, 7% of the 1.2 mA/um rppd rating for
       11 years at 105 C (process specification, section 2.8). At 0.3 mA per
       contact each end needs at least 17 contacts, and a 60 um head holds
       about 170 at 0.34 um pitch. At 1 mA/um the Metal1 feed needs at least
       5 um of width (section 2.15). The dissipation is
       (5 mA)² × 2.9 ohm = 72.5 uW. With the model card's thermal
       conductance (6 uW/K per um² of area and 2 uW/K per um of perimeter)
       the rise is 0.1 to 0.2 K, which moves Rser by less than 0.2 mohm
       (hand).
     - none
     - Layout check of the drawn Rser. No simulation row.
   * - DC drop in Rser against the Vce rows and 2.0 V headroom
     - The drop is 13.4 to 15.6 mV over corners (hand). It lowers Q2's Vce by
       the same amount and leaves Q1's Vce unchanged, because Vb2 comes from
       the divider. At 2.4 V it helps the 1.3 V row. At 2.0 V the two Vce
       share about 1.95 V, and 15 mV is about 1.5% of Q2's share (hand).
     - none
     - Vce rows at 2.4 V at every corner. Operating point at slow_hot and at
       the fast, hot, 2.0 V crossing.
   * - Rser capacitance, re-tuned Lo and Ro, and S22 over mismatch
     - The model card gives Rser 0.09 fF/um² over 75.6 um² and 0.025 fF/um
       over 122.5 um, 9.9 fF in all, half at each end, which matches the
       plan's 10 fF (hand). Ro (2 um × 3.0 um) spans 384 to 466 ohm over
       corners and temperature (hand). Rser's own mismatch is about 3% of
       its 1.7 ohm body, 0.05 ohm, so the S22 spread over seeds comes from
       the mirror (hand). The worst as-extracted seed is -8.37 dB at
       fast_cold, a reflection coefficient of 0.381 against the limit of
       0.398. At the cap corners Cout's 38.2 ohm reactance at 30 GHz moves by
       3.5 to 4.2 ohm, which moves the reflection by up to about 0.04 to
       first order, twice the margin (hand). The plan gives S22 at slow_cold
       and fast_cold only, and the crossings of passives against transistors
       are not shown.
     - minor
     - S22 rows with seeds, as extracted, at fast transistors with wcs
       passives and at slow transistors with bcs passives
   * - Noise figure and input match after the re-tune
     - Ro's noise current falls from 3.2% to 2.4% of Q1's collector shot
       noise (2qIc at 5 mA). Rser's noise voltage across a loop of about
       100 ohm adds 0.3% (hand). Both act behind the gain, well under
       0.05 dB of noise figure. S11 moves only through the cascode's reverse
       transmission.
     - none
     - Noise figure row (5.5 dB) and S11 row at every corner
   * - S21 row at slow_hot with wcs passives
     - At wcs and 85 C Rser is 3.03 ohm and Ro is 466 ohm (hand). The plan's
       12.05 dB already includes both and is 1.05 dB above the limit. The
       lowest seed fell by 0.21 dB (11.40 to 11.19 dB), twice the nominal
       loss of 0.10 dB. It is given only for Q2 as drawn, while CI judges the
       as-extracted netlist, so the binding figure is not shown and the
       margin is 0.19 dB.
     - minor
     - S21 lowest seed, as extracted, at every corner and crossing
   * - Device merging in the extracted core
     - The kit's npn13G2 card scales cjcp as (Nx/4)^0.8 and rbx and rbi as
       (4/Nx)^0.95. A merged Nx = 8 device has 7.9 fF of collector-substrate
       capacitance against 10.5 fF for four Nx = 2 devices, and 7% more base
       resistance (hand). The as-extracted netlist therefore holds about
       5 fF less on c2 than the drawn layout, which is optimistic for the c2
       margin. If the same merge joins Q1's eight instances, the result is
       Nx = 16, outside the card's valid range of 1 to 10, with 7 fF less on
       c1 (hand). Extraction must keep the drawn devices, so that one
       netlist serves every figure.
     - minor
     - Device list of the extracted lna_core. ``c2_port`` and the seeded
       S21 and S22 rows on the unmerged netlist.
   * - Damping below 10 GHz and at 60 GHz
     - Below 10 GHz Lo's reactance is at most 11.4 ohm, so Ro (325 or
       430 ohm) across it changes the node by less than 0.1%, while Rser
       adds 2.9 ohm in series with Lo. At 60 GHz Ro's conductance falls by
       0.75 mS (3.08 to 2.33 mS). Rser in series with 27 to 50 fF on the
       strap side acts as 0.30 to 1.03 mS of shunt conductance (hand). With
       the output port open the node conductance changes by -12% to +8%.
       With 50 ohm at the pad the load branch alone gives 17.5 mS, and the
       change is a few percent (hand). This agrees with the plan's K minimum
       rising from 2.48 to 2.68.
     - none
     - K and delta rows to 60 GHz. Output port open and shorted.
   * - K and mu to 200 GHz with either port open or shorted
     - After the change the plan gives K only to 60 GHz, with no mu and no
       delta. K above 1 with delta below 1 in magnitude covers every passive
       termination, open and short included, only when the two-port has no
       internal unstable pole. An S-parameter sweep cannot show that.
       ``c2_port`` is that internal check, but it runs with 50 ohm on the
       input. Rser adds 2.7 to 3.1 ohm until its 5 fF end capacitance
       bypasses it (80 ohm at 400 GHz) (hand).
     - minor
     - Project K and mu rows to 200 GHz at every corner. ``c2_port`` with
       the input pad open and shorted. A transient kick with each port open
       and shorted at fast_cold.
   * - Frequency range of the c2 margin
     - The resistance into c2 falls steadily to its minimum at 200 GHz, the
       end of the sweep, while npn13G2 keeps power gain up to an fmax of
       400 to 450 GHz (process specification, section 3.1). The quoted
       4.12 ohm is the value at the sweep end, not a minimum.
     - minor
     - ``c2_port`` extended to 450 GHz, or a curve that turns up before
       200 GHz
   * - Slips that remove or spoil Rser
     - The margin into c2 is a design goal and not a row, and K stays above
       2.28 without Rser. If c2's access is wired to the strap node instead
       of Rser's far end, the margin returns to 1.24 ohm and no row fails.
       S21 even rises by about 0.1 dB. Swapped w and l (w = 0.4 um,
       l = 60 um) give 38.6 kohm (hand), which saturates Q2 and is caught by
       every S21 row.
     - minor
     - A project row on ``c2_port`` (for example at least 3 ohm from 40 to
       200 GHz at every corner)
   * - Independence of the cascaded model gain
     - The cascade of match_in's ABCD, the stage's Y and match_out's ABCD
       solves the same linear small-signal network as the macro's .sp run.
       With a clean partition the two agree to numerical precision, so the
       0.5 dB row checks the partition's bookkeeping rather than an
       independent prediction. This meets the specification's wording.
     - none
     - Model agreement row at every corner
   * - Couplings dropped by the partition
     - At 30 GHz the 2 pF short on Lp's cold end is 2.65 ohm. A bias-pin path
       of 50 ohm or more in parallel changes it by less than 0.14 ohm, under
       0.5% of Lp's 28.3 ohm (hand). Lo's RF current returns through the
       top-level supply line and decoupling, which match_out's own run lacks
       if Lo's cold end is grounded there. A single-node model of the output
       (load branch 12.6 + j9.6 mS, Lo loss 2.9 mS, Ro 2.3 mS, tuned at
       30 GHz) gives less than 0.2 dB of gain change for up to 50 pH of
       unmodelled return (hand). Supply ripple reaches Q2's base only through
       the kilohm divider against Cb2's 15 ohm. None of these alone breaks
       0.5 dB.
     - none
     - Model agreement row. match_out run with Lo returned through the
       top-level supply line.
   * - Bias feed of the stage-alone run
     - The plan asks for the bias tee and supply as in the macro, but the
       macro has no tee. Its feeds are Lp and Lo, which already sit in
       match_in and match_out. If the stage run feeds c2 through Lo, Lo is
       counted twice (91 pH at 30 GHz), and the single-node model gives
       about -5.9 dB (hand). The stage run needs a fixture tee whose RF arm
       is open at 30 GHz. Its DC arm misses Lo's ladder resistance, about
       17 mV on c2 (hand), which is negligible.
     - minor
     - Model agreement row at every corner
   * - Mismatch draws in the block runs
     - The kit's mismatch parameters are drawn per instance as the netlist is
       expanded. A block netlist and the macro netlist with the same seed
       therefore give the stage's devices different draws. The plan's own
       spread between the slow_hot nominal S21 (12.05 dB) and the lowest
       seed (11.19 dB) is 0.86 dB, more than the 0.5 dB tolerance. The
       agreement must be held on runs without mismatch.
     - minor
     - Model agreement row
   * - Planted Lo fault
     - Swapping two digits of 182 pH gives 812, 128 or 281 pH. The
       single-node model puts the gain change at -3.6, -2.0 and -0.8 dB
       (hand). At slow_hot the model gain sits near 12.05 dB, so the 281 pH
       swap leaves about 11.2 dB and passes the 11 dB model row as well as
       the nominal S21 row. A patch written against 192 pH no longer
       applies after the re-tune. The fault reaches the model only if
       match_out's block run instantiates the same patched subcircuit and
       not its own copy of Lo. The swap must be named as 182 to 128 pH or
       182 to 812 pH.
     - minor
     - Planted-fault run. Model gain row at slow_hot.

The findings were answered as follows before the change was built.

.. list-table::
   :header-rows: 1

   * - Finding
     - Answer
     - Run or row
   * - Rser at 0.4 um is under the kit's minimum rppd length
     - Rser is 60 um by 0.5 um (about 3.3 ohm), and Lo and Ro were
       re-tuned on that size (the note on the cascode base loop)
     - c2_margin, sparam, s11_mismatch, s22_mismatch at every corner
   * - Rser's wiring is neither drawn nor loaded
     - Rser stands outside the core like Ro and Cout. Its 10 fF is in
       the kit's model. Its wiring is not estimated, so the c2 margin
       carries that caveat
     - none
   * - Contact ends of Rser do not move with the res corner
     - Written down as a caveat of the c2 margin. With the ends halved
       the hand estimate still gives 3.4 ohm at fast_cold
     - none
   * - Margin at the crossings and the S22 at the passive crossings
     - make crossings runs c2_port, sparam and the other short benches at
       the four crossing corners
     - runs/crossings.txt
   * - S21 lowest seed as extracted
     - The locked row holds S21 over the seeds at tt. make asdrawn holds
       the same rows with Q2 split as drawn
     - s21_mismatch, make asdrawn
   * - Device merging in the extraction
     - Q1 stays as drawn; Q2 is merged, which signoff/pending lists as a
       tool row, with make asdrawn standing in
     - make asdrawn
   * - Slips that remove Rser
     - The margin is now a row, c2_margin, at least 3 ohm at every
       corner, so a missing Rser (1.24 ohm) fails it
     - c2_margin
   * - c2 margin only to 200 GHz
     - The ladders are lumped for 30 GHz and resonate from 0.2 THz, so a
       sweep past 200 GHz would read the models rather than the circuit.
       The margin is held to 200 GHz and said so
     - c2_margin
   * - Stage bias feed, mismatch draws and the Lo fault in the model
     - The stage's block run feeds c2 through an ideal tee with no RF
       arm. The model is compared on nominal runs only. The planted Lo
       fault swaps two digits of 182 pH into 128 pH
     - model_gain, model_s21 and the fault lo_value_typo

6 Review of the macro as signed off, and of the plan beyond it
==============================================================

The macro as signed off was read as a designer would: its netlists, the
extracted lna_core, the layout script, the pending list and the sweeps of
the sign-off run. R15 to R17 come from that reading. The plan beyond the
specification (the lines and coils solved by EM, the whole macro drawn, a
low-power mode) was then given with the specification to one reviewer who
had no part in it, who worked failing cases by hand from the kit's files.
E1 to E5 are its findings, each checked before the plan was changed. E2
was built with the low-power mode, and E3 and E5 with the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15
     - The dampers Rdb (rppd 4 x 0.4 um) and Rdd (4 x 0.35 um) were under
       the kit's shortest rppd (0.5 um), so neither could be drawn as
       simulated.
     - moderate
     - Sized again for their damping. Rdb is 20 x 0.5 um (10 ohm, near
       sqrt(Lp/Cb1) of 8.7 ohm); Rdd is 14 x 0.5 um (14 ohm, 0.61
       sqrt(L/C) of the 1.03 nH of package and line against Cdd, with a
       damper capacitor four times Cdd). The supply node's impedance peak
       fell from 31 to 34 ohm to 16.7 to 18.2 ohm over the corners. Both
       load the cold ends of Lp and Lo at 30 GHz, which cost 0.13 to
       0.19 dB of S21 and 0.05 dB of noise figure; the output match was
       centred again for it (the note on the S-CPW stubs).
     - the rows mu, open_short and bias_loop at every corner; make
       crossings
   * - R16
     - mu's minimum from 0.1 to 60 GHz is decided at 0.1 GHz by the DC
       blocks and shows no margin.
     - minor
     - sparam and sparam_wide print mu_min_1g, mu's minimum above 1 GHz,
       beside mu_min; the rows stay as they are. It reads 1.0008 to
       1.0016, because mu is still climbing out of the DC blocks' region
       just above 1 GHz. The 5.3 GHz dip at fast_cold came from the supply
       damper, not from Lp against Cb1 (a change of Rdb moved it from
       1.0209 to 1.0211), and is gone at the new Rdd.
     - the sparam and sparam_wide figures
   * - R17
     - No document broke the gain and noise down by block as built.
     - minor
     - The datasheet's gain and noise budget by block at the four corners,
       generated from the model bench's block figures by doc/budget.py,
       beside the plan's budget.
     - the model bench's block figures in the sign-off run
   * - E1
     - T(long) T(short)^-1 keeps the ports as a similarity transform, so
       gamma taken from acosh(A) reads eeff 7.44 and Q 8.53 for a 45 ohm,
       eeff 10, Q 10 line with 3 fF at each port.
     - serious
     - meas/em.py takes gamma from acosh((A + D)/2) and prints |A - D| as
       the port check. The lines are solved at 50 and 400 um, at point
       frequencies, and a Q is accepted only where it moves under 5%
       between refined cell sizes of 2 and 3 um. Z0 = sqrt(B/C) of the
       product keeps a second-order term of the port transition, which
       moves G' by up to 2% in the tests.
     - tests/test_meas_em.py (known lines between known unequal ports);
       the mesh check in runs/em.txt
   * - E2
     - A switch in the second reference transistor's emitter leaves the
       low-power mirror near 16:1.5.
     - serious
     - Qref2's emitter is on vss, with its own base resistor equal to
       Rbref, a 10 um sg13_hv NMOS in its base feed (0.4 mV of drop at
       slow_hot against Rbref2's 2.1 mV) and a clamp on its base while lp
       is low. The ratio reads 7.86 to 8.05 over the corners.
     - lp_power, lp_power_mismatch (missed over the seeds, listed), the
       fault lp_clamp_polarity
   * - E3
     - The kit's slit rule sits in its density deck, which a macro that
       leaves fill to the chip cannot pass, so a solid ground would pass
       the sign-off's DRC.
     - serious
     - Built with the drawn macro. Every ground plate over 35 um carries
       slits along the lines and in its fill, and the kit's density deck
       runs on build/gds/beglna.gds on one thread in make test, failing on
       any Slt.i error and listing the fill rules left to the chip. The
       sign-off's own density item stays a 'tool:' row of the pending
       list.
     - make density in make test
   * - E4
     - Four-section ladders cannot follow the drawn stubs to 200 GHz: a
       350 um stub opens near 68 GHz and shorts again near 135 GHz.
     - moderate
     - Every line and coil is a twelve-section ladder, each section under
       47 um for lines up to 564 um. The coils are shorted stubs of their
       drawn lengths, Ls a two-port line, and each coil's ladder is set
       beside its solve at 30, 68, 135 and 200 GHz.
     - k_wide and mu_wide at every corner; tests/test_ladders.py; the
       coil table of runs/em.txt
   * - E5
     - A leaf's row and DRC cannot see a poor strap or a missing ground
       via, because Magic extracts capacitance only.
     - moderate
     - Built with the drawn macro. Each leaf's straps and cap_cmim plates
       stand outside it as R and L from the lengths that the leaf script
       prints, and the macro is a cell of its own, beglna_macro, whose LVS
       netlist holds each line and coil as a wire. A TopVia1 ring left out
       under the shunt caps' collars fails that LVS.
     - the leaves' rows cb1_short, cout_series and decap_short; LVS of
       beglna_macro; the fault beglna_macro_cb1_via

The ladders, coils, matches and dampers as changed by these fixes were then
given with the specification to a reviewer who had no part in them, who
worked cases by hand and with small scripts of its own from the kit's model
cards and rule tables, with no simulation of the macro. L1 to L8 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The coils' line loss is lowered until each stub reads a Q of 10 at
       its input. Read as a line Q of 10, Lp and Lo would read Q 8.8 and
       8.2, about 0.4 dB less S21 and 0.12 dB more noise figure (hand), and
       the crossing of fast passives with slow transistors would fall under
       11 dB.
     - serious
     - None in the model. The specification states the Q of each line and
       of each coil, and a coil's Q is its reactance over its resistance at
       its terminals, which ip/coil.spice holds at 10 at 30 GHz (9.99 in
       the ladder runs of runs/em.txt). The solver reads the drawn coils at
       11.2 (Lp) and 10.7 (Lo) with the port transition's reactance taken
       off. On this model the crossing of fast passives with slow
       transistors reads S21 of 11.11 dB.
     - the coil table of runs/em.txt; make crossings; make em-rows
   * - L2
     - The solver's coil Q still holds the test structure's port transition
       (11.7 pH), and the surface-impedance conductors are documented to
       read the Q of top-metal coils 18 to 30% high, which would leave 8.6
       to 9.5.
     - moderate
     - make em-rows takes the transition's reactance off the coils' Q and
       gives Ls the line's Q. The documented bias is written beside the
       figures and not corrected, so the run at the solver's Q is a second
       figure, not a bound.
     - runs/em_rows.txt
   * - L3
     - cap_cmim carries no plate or feed inductance. The kit's cap_rfcmim
       figures give about 21 pH for a 2 pF plate, which makes Cb1 and Cdd
       inductive at 30 GHz and moves the S11 and S22 centres down by 1.1 to
       1.4 GHz (hand).
     - serious
     - Built with the drawn macro (E5). Each plate counts its whole side
       at 0.47 pH/um (12.1 pH for a 25.8 um plate, against 9.6 pH from the
       cap_rfcmim plate term) outside its leaf, and the output match was
       centred again with the leaves extracted.
     - the leaves' rows; s22 and s22_mismatch at every corner
   * - L4
     - Cout at the cap corners moves the output's conductance by about 7%,
       which could take the worst seed's S22 under -8 dB at the passive
       crossings, where only nominal runs are made.
     - moderate
     - make crossings runs sparam nominally at both passive crossings; the
       seeds are not run there.
     - runs/crossings.txt
   * - L5
     - K is swept to 200 GHz, and Lo's three-quarter-wave resonance sits
       near 200 GHz, where the transistors still have power gain.
     - moderate
     - sparam_wide was run once at fast_cold from 0.1 to 450 GHz (4500
       points, outside the rows): K at least 2.94, mu at least 1.014 above
       200 GHz (at 419 GHz) and abs(delta) at most 0.992. The rows stay at
       200 GHz, as the plan sets them.
     - k_wide and mu_wide at every corner
   * - L6
     - The 10 ohm Cb1 damper loads the 30 GHz path, 0.24 dB of S21 and
       0.18 dB of noise figure (hand).
     - minor
     - Kept. The input network was drawn with Cb1 at 2 pF, and its short
       reads at most 1.19 ohm at 30 GHz with its straps (cb1_short).
     - the input network's leaf row, when drawn
   * - L7
     - Magic's cap_cmim generator clamps plates at 30 um, so Cb1, Cdd and
       Cdb (36.5 um) and Cddp (73 um) cannot be drawn as single plates.
     - moderate
     - Built: Cb1, Cdb and Cdd are two equal 25.8 um plates each and Cddp
       six of 29.77 um, within 0.2% of the single plates' capacitance.
     - DRC and LVS of lna_input and lna_decap
   * - L8
     - The ladder's resistance is flat in frequency, and at DC about 12
       times the metal's, so Q2's Vce reads 13 to 16 mV low through Lo and
       the supply line.
     - minor
     - Kept. The ladder is the specification's model, a Q of 10 at 30 GHz.
       The largest Vce reads 1.24 V at 2.4 V against the 1.3 V limit, so
       the 16 mV leaves the row met.
     - bias vce_max and vce_hbt at every corner

The reviewer also worked and found holding: the ladder constants and their
sections at 200 GHz, the de-embedding of the lines, the rppd values of the
dampers and Ro, the supply damper's peak (17.5 ohm at 2.1 GHz against
376 ohm undamped), the Lp and Cb1 damper against its optimum, the noise
figure with L1 and L3 counted (about 4.5 dB), and the disabled current.

7 Review of the EM step
=======================

The landed EM step was read as a designer would: the field-solver record and
its cross-section script, the ladders and matches, the em-rows and crossing
records, and the seeds of the sign-off run. R18 to R20 come from that reading
and from runs of the project's own benches outside its corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R18
     - S21 over the mirror's 20 mismatch seeds at slow_hot read 11.25 dB
       against 11.72 dB nominal, while the locked S21 mismatch row ran at
       tt alone. Q2 as drawn cost 0.13 dB more, the crossing of fast
       passives with slow transistors read 11.11 dB nominal, and the drawn
       leaves' plate and feed inductance was still to come.
     - moderate
     - The locked row runs at the four corners, and the project row
       s21_margin holds 11.5 dB over the seeds at slow_hot. Q1 runs 20:1
       from the mirror through a 40 ohm rsil under Qref's emitter, with
       IREF lowered to 285 uA so that the low-power mode keeps its current
       (three attempts in the note on the gain margin). With the leaves
       drawn and extracted, Rser was narrowed to 40 um and Lo centred
       again at 291 um.
     - s21_mismatch at every corner; s21_margin; make asdrawn
   * - R19
     - Every ngspice run of the macro printed "The temperature limiting
       function received NaN" once before its operating point converged.
     - minor
     - No instance is the source. At the first Newton iterate every MOS is
       off, nodes fed only through off sg13_hv devices (the reference pin,
       the helper's collector) take huge values, PSP returns NaN there, and
       it reaches the thermal node of every self-heated npn13G2, where the
       limiter reports it and gmin stepping recovers. Runs restarted from a
       nodeset of their own solution, which do not print it, agree within
       one count in the sixth digit in 14 of 16 bias runs; the two tt runs
       with lp low could not be started without it. The circuit is not
       changed for the simulator's start.
     - the bias and wake rows at every corner; the note on the thermal NaN
   * - R20
     - The model's parameter run at fast_hot_low stopped with
       "model_stage printed stage_gm_ms 0 times": ngspice's standard error,
       written at once, landed inside a figure line of standard output,
       which is written in 4 kB blocks to the same file.
     - moderate
     - Each block deck prints its figures into a file of its own, and
       model/params.tcl keeps standard error apart and refuses a missing,
       doubled or unparsed figure. The singular-matrix warning is
       ngspice's first pivot search at nodes that only r3_cmc resistor
       terminals reach; every node has its DC path, and with pivrel at
       1e-9 the warning goes and the figures agree to nine digits. The
       same cut stopped the model bench at slow_hot with lp high on a
       later version, before this fix was merged.
     - tests of the figure reader with a cut log; the model bench at the
       crossings in make crossings

8 Review of the gain margin and the drawn leaves
================================================

The changed plan (the rsil under Qref's emitter with IREF at 285 uA, the
leaves drawn with their straps outside them, Rser narrowed to 40 um and Lo
centred at 291 um, Ro's drawn supply return) was given with the
specification to one reviewer who had no part in it. The reviewer worked
cases by hand and with single-device decks on the kit's models, without the
design's netlists, so the plan's omissions (the helper's collector
resistor, the base-feed resistors, the bench's mirror) were filled with the
reviewer's own values. Each finding was checked against the design before
it was answered.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - Q1 and Q2 dissipate about 14 mW, and Qref warms from them over tens
       of microseconds. Q1's current falls about 2.1%/K of Qref's rise, so
       0.5 K of late warming breaks the 1% wake-up band, which no ngspice
       bench can show because the simulator couples no two devices
       thermally.
     - serious (unproven)
     - None in this step. Qref sits between the two Q1 halves by the plan
       (section 6 of the architecture), so that it shares their
       temperature and the mirror tracks it; the coupling is then a second
       tail whose size needs a thermal model of the layout, which the
       project does not have. The case is recorded here, and the wake-up
       rows judge self-heating of each device alone.
     - none; wake and lp_wake cover each device's own thermal tail
   * - G2
     - The low-power mode's two rows cannot both hold over the seeds: lp
       power 6.91 mW nominal and about 7.6 mW at the worst seed, lp S21
       about 7.8 dB at slow_hot.
     - moderate
     - Both rows are the project's own and stay listed in signoff/pending
       with their figures and three recorded attempts (the notes on the
       low-power gain and on the gain margin).
     - lp_power_mismatch, lp_s21
   * - G3
     - With the helper's collector on VDD, Vce(Qh) reaches 1.52 to 1.66 V
       at 2.4 V.
     - none
     - The helper's collector sits behind Rhc (htop), half of hel below
       VDD, which the plan put to review did not say. The row vce_hbt
       holds every npn13G2 at 1.3 V at 2.4 V.
     - vce_hbt and lp_vce_hbt at every corner
   * - G4
     - The reference pin sits two Vbe up, leaving about 0.28 V at 2.0 V and
       -40 C for MPr and the chip's generator, and the rsil makes Q1 more
       sensitive to IREF (1.3 against 1.08).
     - moderate
     - The pin's headroom is a row (0.15 V at 2.0 V, met at slow_cold),
       the bench's 1:1 mirror holds the current within 7% down to 0.15 V,
       and the datasheet states the generator's compliance.
     - iref_headroom and lp_iref_headroom; bias_loop
   * - G5
     - The plan's mirror arithmetic (a lift of 1.27) ignores Q1's emitter
       resistance and self-heating; the kit reads a lift of about 1.41 and
       a ratio of 22.5:1 at tt.
     - minor
     - The datasheet takes the ratio and the power from the bias and wake
       benches, not from the formula. Power at tt and over the seeds stays
       well inside 20 mW.
     - power and power_mismatch
   * - G6
     - The base-feed balance Rbref:Rb1 was left at 16:1 while the mirror
       runs about 20:1, an error of about 0.3 IB1 Rb1 in Q1's base.
     - minor
     - Kept. Rb1 is about 250 ohm, so the residue is about 1 mV at Q1's
       base current (a few percent of Q1's current), which the simulated
       mirror ratio and every row include at each beta corner.
     - bias mirror_ratio at every corner
   * - G7
     - A coarse time step shows false ringing in a wake-up transient.
     - minor
     - The wake benches limit their step; the reviewer's own deck used
       20 ns.
     - wake at every corner

The reviewer also checked and found holding: the cascode's Vce at both
supplies, Qref out of saturation with Rc 20% high, the ratio within 1.5%
from -40 to 85 C, Re1 over the rsil corners (Q1 within 3.7%), Rser at 5.0
ohm with 0.22 mA/um at the worst seed, and the current per emitter. The
output match's bandwidth was not recomputed, because the plan gave too
little of the output network.

9 Status
========

`signoff run signoff/beglna.toml` on this version reads SIGNOFF OPEN with
lna_core and the three leaves simulated from their extracted layouts and
every line and coil on the field solver's cross-section. Every row of the
specification and every other project row is met, s21_margin among them
(11.61 dB over the seeds at slow_hot, 11.54 dB with Q2 as drawn), and two
rows of the low-power mode are missed and stand in signoff/pending: its
power over the mismatch seeds (8.02 mW against 7 mW, G2) and its S21 at
slow_hot (7.71 dB against 8 dB). The core and each leaf read SIGNOFF PASS
on their own configurations, and signoff/beglna_macro.toml reads SIGNOFF
OPEN on its one tool row (E3), with `make density` standing in for it in
`make test`. The figures are in the results table of the README and in the
datasheet. The crossing runs of `make crossings` are kept in
runs/crossings.txt, the field-solver runs in runs/em.txt and
runs/em_drc.txt, and the rows at the solver's Q in runs/em_rows.txt. G1,
the late thermal coupling of Qref to the cascode, is recorded and not
simulated.

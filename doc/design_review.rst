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
       at every corner; c2_port r_c2_min_ohm, which no row gates (run
       with signoff sim and by make crossings, open in signoff/pending)
   * - R10
     - The Q2 base loop kept only 0.9 ohm into c2 at fast_cold, and the
       drawn strap of the loop would be extracted as nothing.
     - serious
     - The loop's strap and via stack stand in ip/stage.spice as the
       gb2 strap elements, sized from the layout script's strap table.
     - c2_port r_c2_min_ohm at fast_cold and at the crossings (no row,
       open in signoff/pending); terminate
       and k_wide at fast_cold on the extracted core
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

5 Status
========

Every covering row above was met in `signoff run signoff/beglna.toml` on
this version, with lna_core simulated from its extracted layout. The figures
are in the results table of the README. Three cases keep an open item in
signoff/pending. The Q2 base loop (R9, R10) keeps K at 2.29 or more up to
200 GHz, but the resistance into c2 is 1.24 ohm at fast_cold (c2_port,
extracted core), short of the few ohms that the fix aimed at. The match over
mismatch (R14) is met as extracted, but the extraction merges Q2's eight
instances into two devices, and a copy of the runs with Q2 as drawn shows
about 1.5 dB less S22 margin at the slow corners. The crossing runs of
`make crossings` are kept in runs/crossings.txt.

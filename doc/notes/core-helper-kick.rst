.. ------------------------------------------------------------------------------
.. core-helper-kick.rst   charge kicks into the helper's base
.. ------------------------------------------------------------------------------

Charge from MPr and the reference pin kicked the helper
=======================================================

In the wake run at tt and 2.4 V, the collector current rose by 20% at the EN
falling edge before it fell. MPr, MNc1 and MNc3 switched together, and the
channel charge of the 100 um MPr, as it opened, lifted the helper's base
before MNc3 held it. Later, with the wider bias generator stand-in, the
rising edge showed the same in reverse. The reference pin, charged to VDD
while MPr was open, dumped into the helper's base when MPr closed, the helper
drew a spike of about 3 mA from the supply, and the supply ringing
put 60 uA into Lo while c1 still sat 0.16 V high, so vce_peak read 1.295 V.

MNc3 now clamps the helper's base with the bias clamp, two inverter stages
before MPr opens, and a second clamp MNc4 on MPr's own gate holds it until
MPr conducts, so either charge goes to VSS. MPr's gate falls through a weak
pull-down, and a 1 pF cap_cmim on the helper's base limits its rise to
0.3 V/ns, so the helper charges the 4 pF bias node with about 1 mA. vce_peak
at tt and 2.4 V is now 1.272 V, set by the falling edge.

.. ------------------------------------------------------------------------------
.. kit-parameter-shadow.rst   coil inductance read as the kit's l
.. ------------------------------------------------------------------------------

A coil parameter named l was shadowed by Rparasitic's own
=========================================================

In the first typical sparam run, ngspice warned that the series resistor of
every pad and access inductance was too small and set it to 1e-12 ohm. The
inductance parameter was named l, and the expression R = w0 l / q was
evaluated inside the kit's Rparasitic, whose own parameter l defaults to zero.
The terminals then had no loss at all. The parameter is now named ind in the
coil, pad and access subcircuits, a name that no kit subcircuit uses.

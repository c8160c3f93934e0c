.. ------------------------------------------------------------------------------
.. ngspice-pi.rst   undefined pi in ladder expressions
.. ------------------------------------------------------------------------------

pi is not defined in ngspice expressions
========================================

The first typical sparam run of the lines and coils stopped with "Undefined
parameter [pi]" in every ladder, and each Rparasitic that took its value from
the ladder then failed as well. ngspice 45 defines no constant pi in
parameter expressions. The ladders now write 2 pi as 6.2832.

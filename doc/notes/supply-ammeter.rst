.. ------------------------------------------------------------------------------
.. supply-ammeter.rst   bias generator inside the supply-pin reading
.. ------------------------------------------------------------------------------

The disabled supply current read the bias generator's 300 uA
============================================================

The first off run printed 300 uA at tt and 85 C. The stand-in bias generator
was fed from the macro's supply pin, downstream of the ammeter, so its
diode branch of 300 uA was counted as macro current. The package now brings
out a node ahead of the ammeter (feed), which supplies the bias generator,
and the supply-pin current is that of the macro alone (0.38 nA at tt and 85 C
in the schematic off run). Power still counts the reference pin, because the
reference current is drawn from the same supply.

.. ------------------------------------------------------------------------------
.. model-agreement.rst   model gain against the macro's S21
.. ------------------------------------------------------------------------------

The model's gain read 0.64 dB above the transistors at fast_cold
================================================================

The model bench (model/params.tcl) simulates the input match, the biased
stage and the output match apart at 30 GHz and writes their ABCD and Y
parameters. The model's gain is the cascade of the three into 50 ohm. It
is held within 0.5 dB of the macro's S21 from an sp run of the whole macro
with the extracted lna_core. The figures below come from
``signoff sim signoff/beglna.toml model --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 3``
on the extracted core. While model/beglna.sv was not yet in the project,
the model's gain was a plain ABCD cascade of the parameter file, run in
Icarus outside the project. The SystemVerilog model must give the same
cascade.

1 First decomposition
---------------------

The output match was taken with Lo and Ro returned to an ideal AC ground.
The cascade read more gain than the macro at every corner and missed the
limit at fast_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, macro (extracted core)
     - Cascade of the blocks
     - Error
   * - tt
     - 14.877 dB
     - 15.370 dB
     - 0.493 dB
   * - slow_hot
     - 12.154 dB
     - 12.528 dB
     - 0.374 dB
   * - slow_cold
     - 15.766 dB
     - 16.093 dB
     - 0.327 dB
   * - fast_cold
     - 17.611 dB
     - 18.254 dB
     - 0.642 dB

2 Cause
-------

In the macro, Lo and Ro end on the supply node behind the 100 um supply
line. At 30 GHz that node is held only by the 2 pF decoupling and its 40
ohm and 8 pF damper, a few ohms rather than a short, and the output current
through Lo develops a voltage there. With the supply network in the output
match's run, its loss under a conjugate match rose from 0.92 dB to 1.01 dB
at tt, and its D element moved from 0.366 - j0.173 to 0.321 - j0.203.

3 Fix
-----

bench/model_match_out.spice now returns the match's vdd through the
package, supply line and decoupling of beglna, with an ideal DC block at
port 1. The stage run uses the same supply subcircuit. The table
gives the run with this change.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, macro (extracted core)
     - Cascade of the blocks
     - Error
   * - tt
     - 14.877 dB
     - 14.822 dB
     - 0.055 dB
   * - slow_hot
     - 12.154 dB
     - 12.125 dB
     - 0.029 dB
   * - slow_cold
     - 15.766 dB
     - 15.746 dB
     - 0.020 dB
   * - fast_cold
     - 17.611 dB
     - 17.518 dB
     - 0.093 dB

The cascade now reads slightly less gain than the macro. What is left comes
from the two nodes that the blocks share in the macro and hold apart here:
the supply node, which also feeds the stage, and nb, which carries both
Lp's return and the core's bias pin. With a planted Lo fault applied
(129 pH in place of 192 pH), the same runs agreed within 0.26 dB at every
corner, so the decomposition holds away from the centred match too. These
runs were made on the output match before the series rppd at c2 (Lo 192 pH),
with the model's cascade run outside the project before model/beglna.sv
was merged.

4 On the design as built
------------------------

With the series rppd at c2, Lo at 182 pH and model/beglna.sv in the
project, the sign-off run (`signoff run signoff/beglna.toml`, extracted
core) reads the figures below from the model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, macro (extracted core)
     - Gain of the model
     - Error
   * - tt
     - 14.833 dB
     - 14.786 dB
     - 0.047 dB
   * - slow_hot
     - 11.982 dB
     - 11.960 dB
     - 0.022 dB
   * - slow_cold
     - 15.608 dB
     - 15.596 dB
     - 0.012 dB
   * - fast_cold
     - 17.698 dB
     - 17.614 dB
     - 0.083 dB

With the planted fault of the sign-off (Lo's digits swapped, 128 pH for
182 pH), a run of the model bench on the patched copy read the model's gain
at 9.70 dB at slow_hot and agreed with the transistors within 0.26 dB at
every corner.

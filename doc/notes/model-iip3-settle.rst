.. ------------------------------------------------------------------------------
.. model-iip3-settle.rst   model IIP3 check failed at slow_hot
.. ------------------------------------------------------------------------------

The model's two-tone IIP3 disagreed between levels at slow_hot
==============================================================

The first run of the model bench on the design with the series rppd at c2
(``signoff sim signoff/beglna.toml model`` at the four corners, extracted
core) stopped at slow_hot. model/tb_figures.sv measures the model's IIP3 at
-50 and -45 dBm a tone and requires the two to agree within 0.1 dB. They
read 3.40 and 3.61 dBm.

Cause
-----

The two tones started 2.5 wake-up times after EN rose, where the gain still
settles by 100^-2.5, 1e-5 of itself. That slow tail spreads over every bin
of the 10 ns window at about -100 dBc. At slow_hot the model's IIP3 is
3.65 dBm, so the IM3 products at -50 dBm lie near -107 dBc, under that
floor. The other corners, with lower IIP3, passed.

Fix
---

The testbench now waits five wake-up times, where the tail is 1e-10 of the
gain, before the gain and two-tone windows. The same run then gave
3.654 dBm at slow_hot and met model_gain at all four corners (largest error
0.083 dB at fast_cold).

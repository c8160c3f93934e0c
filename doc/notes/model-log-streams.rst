.. ------------------------------------------------------------------------------
.. model-log-streams.rst   model figures cut by an ngspice warning
.. ------------------------------------------------------------------------------

The model bench read a figure that an ngspice warning had cut
=============================================================

A run of the model bench at the crossing corner fast_hot_low (ff, 2.0 V,
85 C, extracted core) stopped with "model_stage printed stage_gm_ms 0 times".
The stage deck's log held the line ``staWarning: singular matrix ...`` followed
by ``ge_gm_ms = 1.2043e+02``.

Cause
-----

model/params.tcl ran each block deck with both of ngspice's streams sent to
one log and read the figures from that log. Redirected to a file, standard
output is written in blocks of 4 kB while standard error is written at once,
so a warning lands wherever the last block of standard output ended, in the
middle of a line as often as not. Every run of a block deck writes to standard
error (the redefinition of lna_core, singular matrix warnings, gmin stepping
notes and the thermal NaN message of the HBT model), so any figure could be
cut, and which one depends on the length of the log ahead of it. A rerun of
the same corner passed.

The singular matrix
-------------------

The rerun at fast_hot_low warned of a singular matrix at the start of the
operating point of the op and sp analyses, at the interior nodes of the
extracted bleeder (xamp.xcore.net_102_2_28_83) and of Ra (net_372_33_0), and
in model_macro_lp at vb2. The DC sweep of the stage deck gave no warning in
that rerun. Every one of these nodes is reached only by rppd or rsil
terminals and by capacitors. The kit's r3_cmc model ties each terminal to its
body through a branch whose current is an unknown of its own, so in DC such a
node has nothing on its own diagonal, and the first factorization of a
Newton run has to pivot off the diagonal. Its threshold search turned those
candidates down, ngspice fell back to dynamic gmin stepping, and the
operating point converged.

The deck gives every node a DC path in each of its states. vb2 reaches vdiv
through Rs and Q2's bases through the rsil base resistors. During the sweep
Rbias is opened to 1e15 ohm, nb keeps its path through Rb1 in the core, and in
is driven by Vdrive through 1 mohm and Ldrive. Two copies of the stage deck at
fast_hot_low confirm that the warning comes from the pivot search alone.
With ``.option pivrel=1e-9`` it is gone and every figure agrees with the
deck's to nine digits. With ideal resistors in place of the rppd and rsil
devices it is gone too. The model bench at tt on the schematic gives no
singular matrix warning. The deck is right as it stands and was left
unchanged.

Fix
---

Each block deck now prints its figures with ngspice's redirection
(``print name >> model_stage_figures.txt``) into a file of its own, which no
message on either stream can reach. params.tcl sends standard output to
RUN.log and standard error to RUN.err, searches both for errors, keeps the
figure file as RUN.figures.txt and reads the figures from it alone
(model/figures.tcl). An unparsed line, a figure printed twice, a name the
run does not print, a missing figure or a missing file stops the run. The
waveform measurements keep their standard error apart in the same way.
tests/test_model_params.py runs the script against a stand-in for ngspice
whose logs carry a warning inside a figure line, and against figure files
with a missing, doubled or garbled figure.

The model bench now runs in ``make crossings`` at the four crossing corners.
Its first run there, ``signoff sim crossings/crossings.toml model --corner
slow_cold_high,fast_hot_low,passive_slow_hbt_fast,passive_fast_hbt_slow
--samples 0 -j 2`` on the extracted core, gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - S21, transistors (dB)
     - Model gain (dB)
     - Gain error, lp low / high (dB)
     - Stage gm (mS)
   * - slow_cold_high
     - 15.436
     - 15.384
     - 0.051 / 0.062
     - 144.2
   * - fast_hot_low
     - 13.618
     - 13.444
     - 0.174 / 0.186
     - 120.4
   * - passive_slow_hbt_fast
     - 17.839
     - 17.765
     - 0.074 / 0.084
     - 164.4
   * - passive_fast_hbt_slow
     - 11.105
     - 10.966
     - 0.139 / 0.154
     - 108.9

model_gain and lp_model_gain are met at all four. model_s21 misses by
0.034 dB at passive_fast_hbt_slow, where the transistors meet S21 by 0.105 dB
and the model reads 0.139 dB under them. That miss is listed in
signoff/pending under the crossings' own name.

.. ------------------------------------------------------------------------------
.. rf-iip3-step.rst   two-tone run at 1 ps read IIP3 low
.. ------------------------------------------------------------------------------

The two-tone run at 1 ps steps read IIP3 2.6 dB low
===================================================

The first iip3 runs held the step at 1 ps, as amplify does. On one copy of
the typical schematic, the bench printed -6.04 dBm at 1 ps, -3.40 dBm at
0.5 ps and -3.41 dBm at 0.25 ps. The third-order products lie about 53 dB
under the tones, so they are sensitive to small integration errors. At 1 ps
the truncation control shortened 2965 of the 10443 steps in the window, and
the steps there were not uniform. At 0.5 ps every step in the window was
0.5 ps. A synthetic two-tone record with products at exactly -53 dBc, written
on the time points of the 1 ps run, read -3.83 dBm against the true -3.50 dBm
in meas.iip3, so its resampling accounts for 0.3 dB of the error, and the
integration for the rest. The bench now steps at 0.5 ps and takes about
5 minutes at one corner. The gain in the same runs moved by 0.1 dB only.

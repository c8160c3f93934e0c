.. ------------------------------------------------------------------------------
.. meas-linear-resampling.rst   false third-order products from resampling
.. ------------------------------------------------------------------------------

Linear resampling made false third-order products
=================================================

The tone and IP3 measurements resample the uneven steps of a transient onto
a uniform grid before the DFT. With linear interpolation, a synthetic
two-tone record with products at exactly -53 dBc, written on the time points
of a 1 ps iip3 run, read -3.83 dBm against the true -3.50 dBm, and a record
with no distortion at all read +7.2 dBm. ngspice shortens its steps where the
waveform bends most, so the interpolation error follows the signal and lands
in the product bins. The resampling is now a cubic spline, which reads the
same two records as -3.50 dBm and +27 dBm. A test on a signal-following
step pattern catches the linear version (-3.78 dBm).

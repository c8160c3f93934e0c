.. ------------------------------------------------------------------------------
.. em-memory.rst   the 400 um line over the field solver's memory budget
.. ------------------------------------------------------------------------------

The 400 um line took 18.3 GB with the default coarse solver
===========================================================

The first make em solved the 400 um line (five frequencies, two excitations,
refined cells of 2 um, about 1.9 million unknowns at order 2) in 18.7 min
with a peak of 18.3 GB by Palace's own memory report, over the budget of
16 GB a solve. The 375 um Lo stub took 16.5 GB.

Cause
-----

The memory report put 8.5 GB in the coarse solve (a SuperLU factorisation
of the order-1 level), 4.1 GB in the multigrid set-up and 1.7 GB in the
error estimator's construction. The iterative AMS solver in place of the
factorisation needed more than 90 GMRES iterations for one solve and was
stopped.

Fix
---

em/model.py selects MUMPS for the coarse solve and turns off the error
estimator's multigrid. The same 400 um line at 30 GHz then peaked at 13.9 GB
in 196 s, with S21 equal to the SuperLU solve within 1e-4 dB. In the run of
runs/em.txt every solve stayed under 17.1 min and 15.1 GB on 8 ranks.

.. ------------------------------------------------------------------------------
.. core-disabled-op.rst   disabled operating point lost at slow_hot
.. ------------------------------------------------------------------------------

The disabled operating point failed at slow_hot
===============================================

The first version of the helper-base clamp timing used a NOR gate of the
bias clamp and MPr's gate. The wake run at slow_hot, which starts from the
disabled state, then stopped with "Transient op failed, timestep too small",
after the first Newton step had gone to NaN in the npn13G2 temperature
limiting. With EN low both series PMOS of the NOR were off and the node
between them floated. Removing either that gate or an unrelated capacitor
let the run converge, so the failure was one of convergence and not of the
circuit's state.

The NOR was replaced by the second clamp MNc4 on MPr's gate, which gives the
same order with no floating node. The disabled operating point now converges
at all four corners without any change to the solver options.

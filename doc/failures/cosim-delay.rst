d_cosim delay warning at the first step
=======================================

d_cosim warned that an output was scheduled with an impossible delay at the first time step, because
its default delay of 1 ns is shorter than that step. The model sets delay=10n.

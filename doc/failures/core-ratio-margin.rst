Core loop margin lost with the 1:24 ratio
=========================================

The 1:24 pnp ratio raised the core's feedback factor, and pm_filter fell to 44.7 degrees at
fast_hot. The Miller capacitor went from 1 pF to 1.7 pF, which gives 53.9 degrees.

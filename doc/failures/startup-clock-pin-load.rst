Start-up benches slowed by the clock pin's capacitor
====================================================

The bench clock reached the sequencer's input bridge through 1 kohm and 2 pF. The bridge reads a
voltage and loads nothing, but the solver followed each 30 ns clock edge on that capacitor with its
truncation error at reltol 1e-5, about 195 time points a cycle. Without the capacitor a 0.5 ms run
at tt took 17 s instead of 34 s, with 4,065 time points instead of 12,259. A larger maximum step
changed nothing while the clock ran, because the source's edges set the steps.

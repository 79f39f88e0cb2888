Start-up benches slowed by the bench clock
==========================================

The bench clock was an analog pulse source that reached the sequencer's input bridge through
1 kohm and 2 pF. The bridge reads a voltage and loads nothing, but the solver followed each 30 ns
edge on that capacitor with its truncation error at reltol 1e-5, about 195 time points a cycle.
Without the capacitor a 0.5 ms run at tt took 17 s instead of 34 s, with 4,065 time points instead
of 12,259. The source's breakpoints still cut the step at every edge, about 32 time points a cycle,
and a larger maximum step changed nothing while the clock ran.

The clock is now a digital oscillator in the harness, so no analog node moves with it. The startup
bench at tt took 3,433 time points and 89 s instead of 7,467 and 125 s, with the same settling
time (0.2709 ms), both on a machine with five to seven other processes running.

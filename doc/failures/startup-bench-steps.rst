Start-up transient slow after the clock stopped
===============================================

The start-up transient took 25,666 points after the bench clock had stopped, because the maximum step
defaulted to the 100 ns print step. A 2 us maximum step, below half a clock period, keeps every clock
phase and cut the run of the sequencer demonstrator from 7.0 s to 4.6 s.

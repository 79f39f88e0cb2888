CCII too slow with degenerated sinks
=====================================

1 Mohm of degeneration on the CCII's X and Z sinks lowered their noise but left the multiplier loop
with 42.6 degrees and a negative C_eq at 100 kHz. A 30/20 nfet gate across each degeneration
resistor bypasses it above the loop's crossover.

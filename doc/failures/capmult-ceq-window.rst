Multiplier C_eq row missed after the larger C_hf
================================================

The multiplier's own row first took C_eq from the whole admittance at vout, C_hf included. With
C_hf raised from about 190 pF to 0.95 nF it gave 2.935 nF at tt and 3.161 nF at slow_cold on the
schematic, above its window of 1.6 to 2.8 nF, which had been set for about 2 nF of multiplier.
The bench now takes the current of the base capacitor and of OTA4 out+ alone, as the filter bench
of the reference does, so the row judges the multiplier and not C_hf, and the window stays.

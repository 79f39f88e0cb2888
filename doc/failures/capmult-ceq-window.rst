Multiplier C_eq row missed after the larger C_hf
================================================

With C_hf raised from about 190 pF to 0.95 nF, the multiplier's own row (C_eq at vout at 1 kHz,
C_hf included) gave 2.935 nF at tt and 3.161 nF at slow_cold on the schematic, above its window of
1.6 to 2.8 nF, which was set around 2 nF of multiplier and 190 pF of C_hf. The window is now 2.2 to
3.8 nF, the same share either side of the new sum, and the extracted layout gives 2.82 to 3.28 nF.

CCII sources fell to 83 nA
==========================

The CCII's PMOS sources were lengthened to l=16 for noise while their bias diode stayed at l=8, so
they carried 83 nA instead of 164 nA. The bias diode and the ncas source were made l=16 as well, so
that source and diode match.

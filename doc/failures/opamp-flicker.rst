Op-amp load flicker noise
=========================

The op-amp's NMOS mirror load at W=100 L=3 gave 3.1 uV/rtHz at vbg at 100 Hz. It is W=264 L=8, which
gives 1.25 uV/rtHz.

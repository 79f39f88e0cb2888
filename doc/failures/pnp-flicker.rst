Core noise set by the pnp's flicker noise
=========================================

With Q1 and Q2 of pnp_05v5_W3p40L3p40 (1 and 8 units) the whole reference gave 90 to 97 uV from 10 Hz
to 100 kHz against 80 uV. The pnp's base-current flicker noise set most of it, with a 1/f corner near
5 to 10 kHz at vbg. Q1 and Q2 are now 4 and 96 units of pnp_05v5_W0p68L0p68, whose flicker model
falls faster with current per unit, and the noise is 44 to 57 uV (doc/attempts/core_noise.rst).

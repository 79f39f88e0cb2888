Core output level off its flat-TC point
=======================================

The kit's pnp gives a VBE of 0.704 V at 2.5 uA, so the TC-flat output of the Kuijk core is about
1.235 V, and with the op-amp driving vbg directly, 1.200 V cost about 100 ppm/C. The op-amp now drives
top at the flat point, and vbg is a tap of a divider from top, which gave 25.8 ppm/C at 1.200 V.

Multiplier 1/f noise over budget
================================

The multiplier's output noise from 10 Hz to 100 kHz was 221 uV with OTA mirrors of w=1 l=4 at the Z
node, because their 1/f current noise reaches vout as 80 kohm times M.K. Mirrors of w=2 l=20 and loads
of w=1 l=12 brought it to 103 uV, and the later fix of the CCII source currents raised it to 114 uV.
Degenerated OTAs on a shared vcm level, degenerated CCII sinks and long series stacks then brought
it to 39 uV on its own (doc/attempts/multiplier_noise.rst).

CCII latched at start
====================

The conveyor settled with X at 0 V and the X-stage gate at vdd. The feedback sense xf was on the
output side of the input pair, which with a common-source X sink is positive feedback. xf was moved
to the mirror-diode side of the pair, which makes the loop negative.

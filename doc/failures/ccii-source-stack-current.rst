Four-high conveyor sources carried less than the pbias diode
=============================================================

The X and Z sources of the conveyor became four 8/20 pfet in series (were two 4/20) for four times
the area at the same aspect ratio, against the mismatch of X and Z that Z carries to vout. They
carried 119 nA at slow_cold while the pbias diode, two 4/20 in series, set 140 nA, and branch_min
fell from 114 to 104 nA against 100. The width term of the kit's threshold and the body bias of the
devices lower in a taller stack can both account for it; the aspect ratio alone does not copy the
current. Sources of 9.5/20 gave 140 nA at slow_cold but 314 nA against the diode's 292 nA at
fast_hot_low, and the conveyor loop fell to 45.3 degrees at fast_hot. Sources of 8.7/20 keep
branch_min at 112.5 nA and pm_ccii at 51.7 degrees on the schematic (59.9 extracted), as before.

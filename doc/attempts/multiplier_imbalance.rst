Multiplier imbalance
====================

The design review found the untrimmed spread thin: the multiplier's imbalance, the sigma of
vout − vbg over mismatch samples, was 4.5 to 5.2 mV on the schematic (4.7 to 5.8 mV with the
multiplier extracted) against an aim of at most 3.5 mV at every locked corner. In three attempts
it came to 1.9 to 2.0 mV on the schematic and 2.0 to 2.4 mV extracted, and the third attempt is
kept. The first lever, source degeneration of the OTA1 and OTA2 load mirrors in res_high_po,
is kept, but alone it left the imbalance at 3.0 to 3.5 mV (3.7 mV over 60 samples at fast_hot),
because OTA3, OTA4 and the conveyor's X and Z sources carried as much as OTA1's mirror did.

How the figure is taken
-----------------------

The dc bench prints vout_v and vbg_v for each mismatch sample. The figure is the sample standard
deviation of vout − vbg over the 20 samples of::

    signoff sim signoff/dolquietref.toml dc --corner CORNER --samples 20 -j 2 --schematic --out build/try/DIR

and, for the kept design, of the same run without --schematic (multiplier extracted). A 20-sample
sigma is itself uncertain by about ±16% (one standard error), and the extracted netlist draws other
numbers from the same seeds, so every attempt was also run on seeds 1 to 60 at fast_hot. Those
runs are the netlists that signoff wrote for sample 1 (run.sp and cells.spice), rerun with
``.option seed`` set from 1 to 60, one ngspice thread and signoff's .spiceinit, so that seeds 1 to
20 repeat signoff's samples exactly. The script that did this was a throwaway in /tmp and is not
part of the project. The same script found the share of each block, by running the 60 seeds with
the mismatch term of chosen devices set to zero (a copy of the kit's pfet_01v8 and nfet_01v8
subcircuits with MC_MM_SWITCH replaced by 0).

The other figures came from, for each attempt, with --schematic on the first and last::

    signoff sim signoff/dolquietref.toml loop_mult loop_ccii loop_core noise shift psr --corner tt,slow_cold,fast_hot,fast_hot_low --samples 0 -j 3 --schematic
    signoff sim signoff/dolquietref.toml idd --corner tt --samples 0 --schematic
    signoff sim signoff/margins.toml margins --corner slow_cold --samples 20 -j 3
    signoff sim signoff/margins.toml margins --corner fast_hot_low --samples 20 -j 2
    signoff sim signoff/capmult.toml capmult --samples 0 -j 3 --schematic

Starting point
--------------

Commit 0cb7de5. On the schematic the imbalance was 4.74, 4.45, 5.17 and 5.10 mV (tt, slow_cold,
fast_hot, fast_hot_low), and 4.84 mV over 60 seeds at fast_hot. Its variance there, 23.4 mV²,
split as follows (60 seeds, fast_hot, schematic):

.. list-table:: Shares of the imbalance variance at the start
   :header-rows: 1
   :widths: 50 25 25

   * - Devices without mismatch
     - sigma left (mV)
     - share (mV²)
   * - none
     - 4.84
     - 23.4 in all
   * - OTA1 and OTA2 load mirrors (two 8/10 in series)
     - 3.51
     - 11.1
   * - OTA3, all devices
     - 4.05
     - 7.0, of which loads and copies 4.0
   * - OTA4, all devices
     - 4.53
     - 2.9
   * - CCII, all devices
     - 4.64
     - 1.8, nearly all in the X and Z sources
   * - OTA1 and OTA2 pairs
     - 4.71
     - 1.2
   * - capmult_bias
     - 4.83
     - 0.1

A current offset at Z reaches vout multiplied by M·K = 20 and R = 80 kΩ (1.6 mV per nA), one at
v4 by M·R (0.32 mV per nA) and one at OTA4 out+ by R. Taking OTA1's mirror away entirely still
leaves 3.5 mV, so no change to OTA1 and OTA2 alone can reach the aim with room to spare.

Attempts
--------

Attempt 1, the first lever. Each load and copy of ota_degenerated (OTA1 and the five OTA2)
got a res_high_po_0p35 in its source, and the stack went from two 8/10 to two 16/5 in series:
the same gate area, four times the aspect ratio, so that the lower source-gate voltage gives back
the resistor's drop to the drain room of the pair. With 250 kΩ (l = 274) the imbalance was 3.67
and 3.67 mV at fast_hot and fast_hot_low, and the OTA1 diode-side pair kept 154 mV of margin at
fast_hot_low (117 mV at the start, no mismatch). With 400 kΩ (l = 438, gm·R 1.4 at tt), kept, it
was 3.19, 3.03, 3.46 and 3.45 mV, 3.67 mV over 60 seeds, with 99 mV of pair margin at
fast_hot_low. The mirror pole did not show in the multiplier loop (pm_mult 89 to 104°).

Attempt 2 kept attempt 1 and widened OTA3, which holds v4. Alone, OTA3 loads and copies of two
8/6 in series (were two 4/6) gave 3.39 and 3.33 mV (fast_hot, fast_hot_low). The same loads as
two 8/3 with 400 kΩ in each source gave 3.42 and 3.51 mV and left the OTA3 pair 80 mV less
drain room than the plain 8/6 at fast_hot_low, so the resistor gave nothing there. An OTA3 pair of 40/4 (was 20/4) alone gave 3.31 and 3.36 mV. Both
wider loads and the wider pair: 2.95, 2.78, 3.23 and 3.18 mV, but 3.49 mV over 60 seeds. The
shares over 60 seeds were then OTA3 3.8, OTA4 3.3, CCII sources 2.9, OTA1 and OTA2 loads 1.6 and
their pairs 0.4 mV².

Attempt 3 kept attempt 2 and took the two next shares. The CCII X and Z sources became four
8/20 in series (were two 4/20), which keeps their aspect ratio at four times the area (2.19 mV at
fast_hot on its own), and the OTA4 loads and copies became 80/2 (were 40/2), twice the area at a
lower source-gate voltage (2.02 mV). The four 8/20 carried 15% less than the pbias diode's two
4/20 (119 against 140 nA at slow_cold, doc/failures/ccii-source-stack-current.rst), and
branch_min fell to 104 nA. Sources of 9.5/20 restored the current at slow_cold but carried more
than at the start at fast_hot, and pm_ccii fell to 45.3° there. Sources of 8.7/20 are kept: they
give branch_min 112.5 nA and pm_ccii 51.7° on the schematic, as at the start. An OTA3 sink mirror
of two 4/10 (was two 2/5) on top gave 1.78 mV on signoff's 20 samples, but one of the 60 seeds
(seed 48) put vout 133 mV below vbg, so it was dropped (doc/failures/ota3-sink-mirror-area.rst).

.. list-table:: Figures by attempt, schematic, each cell tt, slow_cold, fast_hot, fast_hot_low
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Figure (limit or aim)
     - Start
     - 1
     - 2
     - 3 (kept)
   * - imbalance, sigma of vout − vbg, 20 samples (mV, aim 3.5)
     - **4.74, 4.45, 5.17, 5.10**
     - 3.19, 3.03, 3.46, 3.45
     - 2.95, 2.78, 3.23, 3.18
     - 1.90, 1.87, 2.01, 1.97
   * - the same, 60 seeds at fast_hot (mV)
     - **4.84**
     - **3.67**
     - 3.49
     - 2.62
   * - mean of vout − vbg, 20 samples (mV)
     - −0.79, −0.88, −0.62, −0.60
     - 0.42, 0.25, 0.63, 0.62
     - 0.63, 0.37, 0.98, 0.93
     - 0.99, 0.69, 1.46, 1.40
   * - noise, 10 Hz to 100 kHz (µV, at most 80, aim 45)
     - 48.4, 42.2, **57.0, 56.6**
     - **45.9**, 40.3, **53.6, 53.3**
     - 44.0, 38.7, **51.4, 51.0**
     - 42.8, 37.8, **49.8, 49.5**
   * - pm_mult (deg, at least 45)
     - 95.9, 90.3, 105.5, 105.6
     - 94.7, 88.9, 104.4, 104.2
     - 98.1, 92.5, 107.9, 108.2
     - 97.4, 90.8, 107.2, 107.4
   * - pm_ccii (deg, at least 45)
     - 71.2, 84.6, 51.6, 67.5
     - 70.7, 84.2, 51.5, 67.2
     - 74.9, 85.0, 51.6, 69.4
     - 76.4, 86.4, 51.7, 69.0
   * - pm_core, filter active (deg, at least 45)
     - 59.0, 64.8, 51.0, 51.9
     - 59.0, 64.8, 51.0, 51.9
     - 59.0, 64.8, 51.0, 51.9
     - 59.0, 64.8, 51.0, 51.9
   * - shift (mV, at most 3)
     - 0.56, 0.42, 0.81, 0.83
     - 0.54, 0.38, 0.81, 0.80
     - 0.84, 0.57, 1.26, 1.21
     - 0.85, 0.58, 1.27, 1.21
   * - psr_10k_db (dB, at least 40)
     - 57.6, 47.1, 59.0, 51.0
     - 58.2, 47.2, 59.6, 51.0
     - 58.2, 47.3, 59.6, 51.1
     - 58.5, 49.7, 59.7, 51.3
   * - idd at tt (µA, at most 40)
     - 32.6
     - 32.6
     - 32.6
     - 32.6
   * - ceq, multiplier alone (nF, 1.6 to 2.8), tt, slow_cold, fast_hot
     - 2.01, 2.23, 1.80
     - 2.03, 2.25, 1.81
     - 1.97, 2.18, 1.77
     - 1.98, 2.18, 1.77
   * - branch_min, slow_cold, 20 samples (nA, at least 100)
     - 114.3
     - 117.3
     - 117.3
     - 112.5
   * - OTA1 pair margin, 20 samples, slow_cold / fast_hot_low (mV)
     - 106 / 92
     - 88 / 67
     - 88 / 67
     - 91 / 70
   * - OTA3 pair margin, 20 samples, slow_cold / fast_hot_low (mV)
     - 101 / 72
     - 101 / 72
     - 111 / 106
     - 111 / 105
   * - OTA4 source margin, 20 samples, slow_cold / fast_hot_low (mV)
     - 79 / 146
     - 81 / 147
     - 81 / 147
     - 82 / 152

Figures in bold miss the aim, none misses a row. The margins are the smallest of the 20 samples.
Every change also lowered the noise, because the same mirrors and sources make most of it, but
the aim of 45 µV is still missed at fast_hot and fast_hot_low.

Costs of the kept design
------------------------

- The OTA1 and OTA2 diode-side pairs have 15 to 22 mV less drain room in the worst sample (91
  against 106 mV at slow_cold, 70 against 92 mV at fast_hot_low). They stay in saturation in
  every sample.
- The systematic part of vout − vbg grew by about 2 mV at fast_hot, most of it from the wider
  OTA3 (attempt 2) and the four-high sources (attempt 3). shift, which is that level between the
  bypass closed and the filter active, went from 0.81 to 1.27 mV at fast_hot on the schematic
  and to 1.34 mV extracted, against 3 mV.
- The multiplier grew from 292,975 to 369,562 µm² (26%), because the rows of degenerated OTAs,
  two to a row, set the block's width and grew from 331 to 415 µm with the load resistors.
  C_eq fell by about 0.03 nF.
- pm_mult, pm_ccii, pm_core and psr did not fall at any corner, and idd is unchanged.

Kept design, multiplier extracted
---------------------------------

The layout (layout/capmult.py) draws the load resistors of each degenerated OTA as two halves of
219 µm placed load, copy, copy, load beside the source resistors of the pair, the 16/5 loads as
two fingers in the order that they had, the X and Z sources as two stacks of four placed
x z z x / z x x z, OTA3's 40/4 pair as two halves in common centroid and OTA4's 80/2 loads as
halves of four fingers in the order that they had. No device kind is new to the script.
``make layout`` and ``signoff run signoff/capmult.toml`` end SIGNOFF PASS (DRC, LVS, extraction,
ceq 1.872 nF at its lowest corner, both planted faults caught).

With the multiplier extracted (the same commands without --schematic):

.. list-table:: Kept design, multiplier extracted
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (limit or aim)
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - imbalance, 20 samples (mV, aim 3.5)
     - 2.17
     - 1.97
     - 2.44
     - 2.39
   * - mean of vout − vbg, 20 samples (mV)
     - 1.23
     - 0.91
     - 1.67
     - 1.62
   * - spread_mc (at most 0.00667)
     - 0.0039
     - 0.0034
     - 0.0047
     - 0.0047
   * - noise (µV, at most 80, aim 45)
     - 42.6
     - 37.7
     - **49.4**
     - **49.0**
   * - shift (mV, at most 3)
     - 0.91
     - 0.63
     - 1.34
     - 1.28
   * - pm_mult (deg)
     - not run
     - not run
     - 102.8
     - 103.0
   * - pm_ccii (deg)
     - not run
     - not run
     - 59.9
     - 75.7

spread_mc was 0.0059 at fast_hot at the start. spread_mc includes the core's offset, so it
falls by less than the imbalance.

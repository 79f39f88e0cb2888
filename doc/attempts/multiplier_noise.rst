Multiplier noise
================

The integrated output noise of the capacitance multiplier was brought from 114 µV to 39.3 µV
(10 Hz to 100 kHz, tt) against a budget of 40 to 50 µV, in the attempts listed below.

The scratch/ folder named here held development decks beside the project; it is not committed, so
those decks are not part of the project and these runs cannot be repeated from it as they stand.

Every run is a schematic simulation with ``signoff sim scratch/mult/dev.toml BENCH --corner tt
--samples 0``. The decks are in scratch/mult: noise.sp (noise), loop_mult.sp and loop_ccii.sp
(phase margins), dev.sp (C_eq), shift.sp (DC shift and supply current), kick.sp (10 mV step) and
branches.sp (branch currents and saturation margins). They replace the core with an ideal 1.2 V
source through the 80 kΩ res_xhigh_po, feed ib from an ideal 1 µA source and take vref_y from a
kit diode behind 1 MΩ. Figures are at tt unless a corner is named. Margins are in degrees with the
crossover frequency after the at sign, and shift is in millivolts.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 4 46 8 42

   * - No.
     - Change
     - Noise (µV)
     - Other figures
   * - 0
     - First cut.
     - 114.0
     - PM mult 65.3, PM CCII 52.9, C_eq 2.22 nF, shift −0.10, 11.2 µA.
   * - 1
     - OTA cell as a five-transistor OTA. The NMOS sink mirror and two of the four PMOS
       devices are gone.
     - 94.6
     - PM mult 68.9 @ 112 kHz, C_eq 2.15 nF, shift +0.05, 9.0 µA.
   * - 2
     - CCII X and Z sinks 20/10 with 1 MΩ of res_high_po in each source, follower width 24.
     - 80.0
     - PM CCII 75.0 @ 153 kHz, PM mult 42.6, C_eq at 100 kHz −2 pF. The CCII is too slow.
   * - 3
     - Degeneration bypassed by two 20/20 nfet gates per sink.
     - 79.4
     - PM mult 68.3 @ 92 kHz, PM CCII 59.9 @ 622 kHz, shift +0.01.
   * - 4
     - OTA1 and OTA2 as a degenerated five-transistor cell (700 kΩ per source, gm·Rs 2.7) with
       their inputs on a new level vcm (0.88 V), a replica of one degenerated half. The NMOS pair
       has no room for the resistor drop at vref_y.
     - 54.5
     - Shift −2.9. OTA1 drives Z at 0.88 V while its diode sits at 0.6 V, and the DIBL of the
       pair gives about 3 mV of offset that OTA2 does not share.
   * - 5
     - OTA3 and OTA4 inputs on vcm too, so that OTA2 drives v4 at the level of Z and cancels the
       offset of OTA1.
     - 60.3
     - Shift +0.78 from the five-transistor OTA3. The noise of the pbias sink (23.8 µV) appears.
   * - 6
     - OTA3 back to the symmetric first-cut cell.
     - 61.8
     - Shift −0.64, PM mult 73.6. The pole capacitors at v4 go to vss, so the noise of vcm
       reaches vout (0.13 V/V at 1 kHz).
   * - 7
     - Pole capacitors taken from v4 to vcm.
     - 55.7
     - Oscillates (18.5 mV overshoot in the kick), because vcm has 2 MΩ and no capacitance.
   * - 8
     - Five 50/20 nfet gates from vcm to vss.
     - 56.4
     - PM mult 9.8 @ 188 kHz. The Z pole is now near 55 kHz, since Gm1 is 3.7 times lower.
   * - 9
     - Dominant pole moved to Z: two 46/46 MIM (8.5 pF) from Z to vcm, v4 capacitors removed,
       three 50/20 gates from vcm to vss.
     - 55.6
     - PM mult 79.2 @ 77 kHz, C_eq 2.22 nF, 0.141 nF at 100 kHz, shift −0.64, 9.7 µA.
   * - 10
     - Degenerated pair 20/8 (was 20/4), loads 4/20 (was 1/12).
     - 50.1
     - PM mult 75.6, shift −0.68. At fast_hot 56.6 µV, PM CCII 40.5, shift −1.01.
   * - 11
     - CCII input pair 40/4 (was 40/1).
     - 48.6
     - PM CCII 50.6, CCII tail out of saturation (14 mV), smallest branch 151 nA.
   * - 12
     - CCII input pair 80/2 instead.
     - 48.4
     - PM CCII 69.9 @ 481 kHz, PM mult 74.4, smallest branch 157 nA.
   * - 13
     - Degenerated OTA loads two 8/20 in series. CCII X and Z sources and every pbias device two
       4/20 in series (were 1/16).
     - 43.5
     - PM mult 65.4 @ 64 kHz, shift −0.65.
   * - 14
     - OTA3 and OTA4 pairs 20/8, OTA3 sink mirror two 2/20 in series, OTA4 sink mirror two 8/20
       in series (was 4/4), ncas diode two 1/20 in series.
     - 39.3
     - PM mult 56.6, shift −0.83, OTA4 sink margin 30 mV.
   * - 15
     - OTA3 and OTA4 pairs back to 20/4, which keeps the v4 pole high.
     - 39.9
     - PM mult 62.4, shift −0.84 with v4 0.62 mV above vcm. At fast_hot shift −1.25.
   * - 16
     - OTA3 loads and copies two 2/12 in series.
     - 39.1
     - PM mult 67.9, shift unchanged. With Z held 275 mV above X, the CCII Z output draws
       −0.67 nA, which is the output conductance of the Z sink.
   * - 17
     - CCII X and Z sinks cascoded by 4/1 nfet from ncas.
     - 39.9
     - Shift −0.10, but the sinks sit 8 mV from the edge of saturation and PM CCII is 71.0 @
       258 kHz.
   * - 18
     - Cascodes 8/1, ncas diode three 1/20 in series (0.86 V).
     - 39.1
     - PM mult 67.3, PM CCII 62.5 @ 455 kHz, shift +0.18. At fast_hot PM CCII 40.7 (first cut
       53.0).
   * - 19
     - One 20/20 bypass gate per sink.
     - not run
     - PM CCII 95.1 @ 220 kHz, PM mult 60.5. At fast_hot PM CCII 70.0.
   * - 20
     - One 30/20 bypass gate per sink (final).
     - 39.3
     - PM CCII 79.5, PM mult 64.4. See the results below.

Design notes
------------

The kit's NMOS and PMOS flicker current at a fixed current hardly falls with a lower gm/ID, and
it falls slowly with area, so source degeneration and long channels carried most of the
reduction. The models used here are binned up to L = 20 µm, so longer channels are drawn as
series stacks of 20 µm devices. The lower device of a stack reports a negative saturation margin
in branches.sp, which is expected.

Every OTA compares its input with vcm, and Z and v4 sit at vcm. The noise of vcm therefore cancels
along the chain, provided that no capacitor at Z or v4 is returned to vss.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Noise, 10 Hz to 100 kHz (µV)
     - 39.3
     - 34.9
     - 44.8
   * - PM mult (degrees @ crossover)
     - 64.4 @ 66 kHz
     - 57.2 @ 58 kHz
     - 71.9 @ 76 kHz
   * - PM CCII (degrees @ crossover)
     - 79.5 @ 364 kHz
     - 93.7 @ 176 kHz
     - 49.9 @ 654 kHz
   * - C_eq at 1 kHz (nF)
     - 2.22
     - 2.49
     - 2.01
   * - C_eq at 100 kHz (nF)
     - 0.117
     - 0.120
     - 0.126
   * - DC shift (mV)
     - +0.18
     - +0.12
     - +0.22
   * - Supply current (µA)
     - 9.7
     - 6.2
     - 14.8
   * - Smallest branch (nA)
     - 157
     - 101
     - 238

The kick shows no ringing at any corner (overshoot 6 µV or less). The largest remaining
contributors at tt are the CCII input pair (10.3 µV each device) and the OTA3 pair (8.8 µV each).

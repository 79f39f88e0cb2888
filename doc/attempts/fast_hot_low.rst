Multiplier at fast_hot_low
==========================

The multiplier loop was unstable at fast_hot_low (ff, 1.62 V, 125 C, resistors and capacitors low)
because the OTA3 input pair had gone into triode, and it was mended by shorter OTA3 loads and a
cascode gate of its own for the OTA4 output.

Cause
-----

At fast_hot_low the level vcm rises to 0.975 V (0.908 V at tt), and the OTA3 tail with it to
0.43 V. The OTA3 loads, two 2/12 pfet in series, need 1.18 V of source-gate voltage there, so the
drains of the pair sit at 0.44 V and the pair has 13 mV of drain-source voltage. OTA3 then no
longer holds v4 at vcm (3.7 mV below it), OTA4 sources about 60 nA into vout, and the gain of the
v4 buffer collapses, which takes the multiplier loop to −43.7°. The OTA1 and OTA2 pairs sit at
the edge of saturation at this corner too (5 mV of margin), which does not affect the loop.

The OTA4 out+ cascode was in triode as well, because pcas is set by a 0.42/20 diode at a gm/ID
of 3 to 4. Its source-gate voltage stays at 1.40 V from tt to fast_hot_low while the thresholds of
xcopya and xcasa fall, so xcopya took 0.39 V of the 0.42 V above vout. On its own this did not
move the margin (attempt 1).

Attempts
--------

Every run is ``signoff sim CONFIG BENCH --corner CORNER --samples 0``. fast_hot_low, its two
passive crossings and the device margins use benches/outside/crossings.toml (benches dc,
loop_mult, loop_core, startup) and the decks in scratch/fhl (op.sp and sat.sp, the operating
point of every multiplier device). The sign-off corners use signoff/dolquietref.toml. Margins
are in degrees, and the OTA4 source and cascode margins (margin_ota4_source_mv and
margin_ota4_cascode_mv of dc) in millivolts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 24 32

   * - No.
     - Change
     - fast_hot_low
     - Sign-off corners
   * - 0
     - Starting point.
     - PM mult −43.7 @ 162 kHz, source 315, cascode −96, vout 4.8 mV above vbg.
     - See the results below.
   * - 1
     - OTA4 cascode gate pcas_out from a new unit branch in capmult_bias: xouttop 1/4 with
       its gate on pcas_out above xoutbot 2/1, a diode at the density of xcasa.
     - Source 43, cascode 213 (op.sp).
     - Not run.
   * - 2
     - xouttop 1/12, then 1/10.
     - 1/10: PM mult −43.4 @ 160 kHz, source 136, cascode 117, vout still 4.9 mV above vbg.
     - Not run.
   * - 3
     - OTA3 loads and copies two 4/6 in series (were two 2/12), with attempt 2 (final).
     - PM mult 67.3 @ 76 kHz, source 138, cascode 122, vout 0.3 mV above vbg, OTA3 pair
       margin 62 mV.
     - Every row holds, see the results below.

xouttop works at the edge of saturation, so the source-drain voltage that it passes to xcopya
is its own saturation voltage, which follows the PMOS threshold and mobility. It gives xcopya
0.13 V at slow_cold and 0.23 V at fast_hot_low. The CCII cascodes stay on pcas, because the CCII
source stacks (two 4/20 each) need more room than OTA4 has.

Results
-------

.. list-table:: Sign-off corners, before and after
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - vn_int_uv (µV)
     - 48.9, 48.8
     - 47.4, 43.9
     - 57.1, 56.9
   * - psr_10k_db (dB)
     - 54.0, 54.1
     - 45.7, 46.4
     - 54.9, 55.0
   * - pm_mult_deg
     - 63.3, 61.4
     - 47.3, 57.0
     - 70.1, 67.5
   * - pm_deg of loop_ccii
     - 72.6, 77.5
     - 61.7, 74.0
     - 54.6, 55.0
   * - shift_mv
     - 0.16, 0.16
     - 0.16, 0.12
     - 0.23, 0.23
   * - ceq_1k_nf, peaking_db (after)
     - 2.15, 0
     - 2.35, 0
     - 1.95, 0
   * - settle_ms
     - 0.75, 0.74
     - 1.42, 0.99
     - 0.54, 0.54
   * - idd_ua
     - 27.0, 27.1
     - 18.6, 18.8
     - 40.2, 40.6
   * - branch_min_na (after)
     - 164
     - 113
     - 247
   * - OTA4 source and cascode margins (after, mV)
     - 105, 373
     - 79, 255
     - 144, 475

pm_core is 62.6, 70.4 and 53.9 at tt, slow_cold and fast_hot, and tc_ppm is 36.5, 35.2 and 38.7.
The stretch row vn_10k_nv is 113.4 nV/√Hz at fast_hot (113.0 before).

.. list-table:: Crossings outside sign-off, after
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fast_hot_low
     - slow_cold_passive_low
     - fast_hot_passive_high
   * - pm_mult_deg
     - 67.3 @ 76 kHz
     - 58.0 @ 79 kHz
     - 66.7 @ 53 kHz
   * - margin_ota4_source_mv, margin_ota4_cascode_mv
     - 138, 122
     - 90, 238
     - 126, 506
   * - vout_v − vbg_v (mV)
     - 0.3
     - 0.2
     - 0.3
   * - branch_min_na
     - 238
     - 153
     - 186

At fast_hot_low pm_filter_deg is 55.3, pm_bypass_deg 62.6 and settle_ms 0.58.

Supply rejection
================

The supply rejection at 10 kHz was raised from 38.0 dB to 45.7 dB at slow_cold (53.9 dB at tt, 54.9 dB
at fast_hot) by a cascode on the mirror side of the CCII input pair and longer first-stage loads.

The scratch/ folder named here held development decks beside the project; it is not committed, so
those decks are not part of the project and these runs cannot be repeated from it as they stand.

Path
----

The path was found with scratch/psr/split.sp and split2.sp, which run the whole reference with
one supply pin per block or device group and the AC source on one pin at a time. The transfer to
vout adds up to that of the psr bench within 0.1 dB. A supply step moves the stage output of the CCII
first stage together with vdd, because its loads form a mirror to vdd, while the follower and the
X and Z sinks are referred to vss. The X loop holds the stage output still, so the drain
conductance of xload2 and, through the mirror, that of xin1 turn the supply into a current that
the input pair must cancel. X then moves by vdd·(g_ds,in1 + g_ds,load2)/g_m,in. Above the filter
corner vout follows X, so this error reaches vout almost undivided. At slow_cold the stage output
sits 0.21 V below vdd, which leaves xload2 near the edge of saturation, so the first stage gain
was only 40 dB there.

.. list-table:: Transfer from vdd to vout at 10 kHz (dB), before and after
   :header-rows: 1
   :widths: 40 20 20 20

   * - Path
     - slow_cold
     - tt
     - fast_hot
   * - CCII first-stage loads
     - −39.4, −51.8
     - −41.5, −58.8
     - −41.9, −60.0
   * - OTA1 and OTA2
     - −53.3, −53.6
     - −61.6, −61.7
     - −62.5, −62.6
   * - OTA3 and OTA4
     - −68.9, −68.8
     - −82.0, −82.0
     - −82.6, −82.6
   * - pbias, pcas, ncas and the CCII X and Z sources
     - −66.7, −82.7
     - −76.0, −85.3
     - −76.5, −84.7
   * - core, biasgen and filter
     - −73.6, −74.0
     - −71.8, −78.1
     - −73.5, −81.1
   * - total
     - −38.0, −45.7
     - −41.0, −54.0
     - −41.4, −54.9

The biasgen and op-amp pins must be moved together, because the op-amp bias is a mirror of the
biasgen PMOS diode. Alone, each gives about −33 dB, and the two cancel.

Attempts
--------

Every run is ``signoff sim scratch/psr/psr.toml BENCH --corner CORNER --samples 0`` on the
schematic, with the benches of benches/ and the circuits of circuits/. The baseline was run from
copies of the multiplier files in scratch/psr/base with the same core files. Margins are in degrees,
and psr is psr_10k_db. Corners are slow_cold, tt and fast_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 4 40 20 36

   * - No.
     - Change
     - psr (dB)
     - Other figures
   * - 0
     - Baseline.
     - 38.0, 41.0, 41.4
     - PM CCII 65.5, 82.5, 55.6. PM mult 48.1, 63.3, 70.2.
   * - 1
     - NMOS cascodes 20/1 from ncas on both input devices.
     - 44.3, 50.6, 50.9
     - PM CCII 50.5, 23.0, 5.6. The stage output resistance rises fourfold, and the X loop
       crossover moves up to 0.9 MHz.
   * - 2
     - Lag network at the stage output, 5 MΩ and 0.5 pF to vdd.
     - 43.3, 49.2, 50.0
     - PM CCII 38.7, 71.8, 73.7. The capacitor to vdd feeds the supply into the held stage.
   * - 3
     - Lag network 10 MΩ and 0.5 pF to vdd.
     - 43.1 at slow_cold
     - PM CCII 41.6, 67.9, 65.0.
   * - 4
     - Lag network to vss, 5 MΩ and 2 pF, loads 40/2.
     - 46.8 at slow_cold
     - PM CCII 47.2, 75.5, 67.9.
   * - 5
     - Lag 7 MΩ and 2 pF, then 4 MΩ and 2 pF.
     - 46.7, 46.8 at slow_cold
     - PM CCII 44.4, 66.7, 60.4, then 45.8, 78.1, 74.0.
   * - 6
     - Lag 5 MΩ and 4 pF.
     - 47.0, 55.4, 55.9
     - PM CCII 49.5, 76.4, 68.1. PM mult 42.0 at slow_cold, which fails.
   * - 7
     - Lag 5 MΩ with 8 pF, then with 17 pF of nfet gate.
     - 47.0, 46.9 at slow_cold
     - PM CCII 51.3, 76.9, 68.2 with 17 pF. PM mult 43.5 at slow_cold.
   * - 8
     - Lag 7 MΩ and 17 pF, then 5 MΩ and 17 pF with the first-cut 20/1 loads.
     - 46.7, 45.0 at slow_cold
     - PM mult 41.9, then 44.5 at slow_cold. Every lag network costs the multiplier loop 4°
       or more.
   * - 9
     - No lag network. Cascode on the mirror side (xin1) only, loads 20/1.
     - 44.0 at slow_cold
     - PM CCII 64.2, 81.6, 58.7. PM mult 47.9 at slow_cold.
   * - 10
     - Loads 40/2 (final).
     - 45.7, 54.0, 54.9
     - See the results below.

Attempt 9 works because the stage output is held by the loop. Only the drain conductances on the
mirror side and of xload2 carry the supply into it, so the stage side needs no cascode, and the
stage output resistance, and with it the X loop, stays as it was.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - psr_10k_db (dB)
     - 45.7
     - 54.0
     - 54.9
   * - noise, vn_int_uv (µV)
     - 47.4 (47.6 before)
     - 48.9 (49.3 before)
     - 57.1 (57.5 before)
   * - pm_mult_deg
     - 47.3
     - 63.3
     - 70.1
   * - pm_deg of loop_ccii
     - 61.7
     - 72.6
     - 54.6
   * - ceq_1k_nf, peaking_db
     - 2.92, 0
     - 2.22, 0
     - 2.01, 0
   * - shift_mv
     - 0.16
     - 0.16
     - 0.23
   * - settle_ms
     - 1.42 (1.40 before)
     - 0.75
     - 0.54
   * - idd_ua
     - 18.6
     - 26.9
     - 40.2

xin1 keeps 94 mV of drain-source voltage at slow_cold against a saturation voltage of 33 mV.
The supply current does not change, because the cascode shares the branch of xin1. The largest
remaining paths are the CCII loads (xload2 at 0.21 V from vdd at slow_cold) and the supply current
of OTA1 and OTA2 into the Z node and v4, both near −52 dB at slow_cold.

Fast, hot and low supply
------------------------

At ff, 1.62 V and 125 C (the locked corner fast_hot_low) psr_10k_db was 36.0 dB on the circuits
of commit b5bfa56, while vbg alone had 62.6 dB. The path was found before anything was changed,
with two runs at that corner on the schematic.

The first gave each block of the multiplier its own supply pin, on a copy of the multiplier
netlist with split supplies in scratch/ (not committed), with the AC source on one pin at a time.

.. list-table:: Transfer from one supply pin to vout at 10 kHz (dB)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply of
     - fast_hot_low
     - tt
     - fast_hot
   * - core, biasgen and filter
     - −71.5
     - −78.3
     - −81.5
   * - capmult_bias
     - −33.9
     - −34.8
     - −34.6
   * - CCII
     - −34.8
     - −35.4
     - −35.1
   * - OTA1 and OTA2
     - −37.1
     - −61.7
     - −62.6
   * - OTA3
     - −77.8
     - −94.9
     - −94.9
   * - OTA4
     - −87.8
     - −89.7
     - −88.9

The bias and CCII pins cancel each other, because they carry the gates and the sources of the
same PMOS sources. OTA1 and OTA2 lose 25 dB at fast_hot_low alone. The second run,
benches/outside/psr_paths.sp (``make cases``), rebuilds the supply-to-current gain of each branch
into Z, X and v4 from the operating-point conductances. It showed the OTA pair and load branches
into Z and v4 moving together by 25 to 38 nA/V with a phase that the tt run does not have, and the
Z source cascode at 34 nA/V, the same as at tt. The operating point then showed the cause. The
diode-side device of each OTA1 and OTA2 pair had 73 mV of drain-source voltage and 4.9 mV of
margin, because vcm sat at 0.975 V and the 8/20 load stack took 0.875 V.

.. list-table:: Attempts at fast_hot_low (schematic)
   :header-rows: 1
   :widths: 4 46 14 36

   * - No.
     - Change
     - psr (dB)
     - Other figures
   * - 0
     - Baseline (b5bfa56).
     - 36.0
     - OTA1 pair margin 4.9 mV, tail margin 170 mV.
   * - 1
     - vcm tail resistor 1312 to 900 um.
     - 49.4
     - Pair margin 97 mV, tail margin 84 mV (50 mV at slow_cold). psr 48.1 at slow_cold,
       54.2 at tt, 55.1 at fast_hot.
   * - 2
     - Bias units at 200 nA for the mismatch floor, vcm tail 750 um.
     - 41.5
     - Pair margin 35 mV. psr 43.7 at slow_cold. pm_ccii 43.9 at fast_hot.
   * - 3
     - OTA load mirrors two 8/10 in series (from the chain attempts), conveyor sink MIM bypass
       24x24.
     - 51.1
     - Pair margin 117 mV, tail margin 75 mV. psr 47.3 at slow_cold, 57.9 at tt, 59.1 at
       fast_hot.

Every run is ``signoff sim CONFIG psr --corner CORNER --samples 0``. The figures of the final
circuit at every corner are in the results.
